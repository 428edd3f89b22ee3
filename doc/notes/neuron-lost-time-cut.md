# Lost time of the third neuron cut

The lost time of a pulse is the detection delay, the spike high time and the reset hold after spike falls. The third cut shortens all three:

| Change | Part of the lost time |
|---|---|
| threshold device w=3.65u against 48 sink units instead of 2.3u against 16, so three times the current charges det past the trip | detection delay |
| sense device w=1u l=0.5u against a quarter of a load unit, so it turns on closer to the sink's knee | detection delay |
| width sensor with a 2 um channel and a 2.1 x 2.1 um capacitor instead of 0.13 um and 3 x 3 um | spike high time |
| reset ramp source behind a PMOS switch that is off while spike is high | reset hold |

The membrane is restored while spike is high, so the hold after spike falls is only needed to release the detector after the membrane. With the switch the source's drain is not discharged by the ramp clamp during the spike, and its charge lifts the ramp past the sensor's level when spike falls. The hold is then 0.2 to 0.7 ns, and the ramp no longer draws current during the spike.

At that cut every node of the detector, sense, trip and latch loops carried 1 fF of estimated wire load (det, sense, trip, q, qb). The drawn cell replaced those loads with its extracted wiring (see the note on the neuron layout). On a scratch harness at tt these loads alone lengthened the delay from 8.1 to 9.7 ns at 875 nA and from 12.4 to 15.7 ns at 125 nA.

## Results

Each row is from `signoff sim signoff/dabra.toml neuron --corner X`.

| Figure | tt | slow | fast |
|---|---|---|---|
| delay_ns 125/500/875 nA | 8.3/8.8/7.9 | 18.5/11.7/9.6 | 0.8/5.9/6.1 |
| spike_high_ns | 3.20 | 4.68 | 2.23 |
| lost_ns 125/500/875 nA | 11.8/12.4/10.8 | 23.9/17.2/14.8 | 3.3/7.6/7.3 |
| lost_change_ns | 1.07 | 9.10 | 4.05 |
| supply_ua_875n | 1.35 | 0.95 | 2.61 |
| threshold_mv | 381.1 | 449.6 | 300.2 |
| mem_min_v | 0.758 | 0.582 | 0.963 |
| pulses_per_crossing | 1 | 1 | 1 |

The lost time at tt is within 1.5 ns of the pump's range, and its change is just over 1 ns. The lost time at slow and the lost change at slow and fast are not met. At fast the sense device turns on near the sink's knee, so the trip at 125 nA comes less than 1 ns after the static crossing and the lost time falls below the pump's shortest tau_p. At slow its onset is far above the knee, and det still has to rise about 0.2 V on the excess current.

At tt with `--at temp=0,70` there was one pulse per crossing at both ends, and the delays at 125/500/875 nA were 12.1/9.9/8.5 ns at 0 C and 0.7/6.6/6.5 ns at 70 C, so the sense device's onset moves with temperature as it does with the corner.

## Spike width

The width sensor was a 0.13 um device, and the high time at slow was three times that at fast (6.44 and 2.16 ns with a 2.7 um capacitor). A 2 um channel brings the ratio to about two on the scratch harness, and with a 2.1 um capacitor the high time is 2.23 ns at fast and 4.68 ns at slow.

## Threshold window

With 3.6u against 48 units the static trip was 450.1 mV at slow (`signoff sim signoff/dabra.toml neuron --corner slow`) and 301.1 mV at fast. Tripling the sink widened the spread between slow and fast from 146 to 149 mV. The device is 3.65u, which gives 449.6 and 300.2 mV, so both margins are under 1 mV, and the membrane at slow stays 1.9 mV above vdda - 0.5 V.

## Detectors tried on the scratch harness

The harness holds the bias cell, the conveyor with the photodiode, the bench membrane, the cell under test and a static copy, at 875 nA and then 125 nA. Delays are from the static crossing to spike. The first two rows were taken with the 16-unit sink, the others with the 48-unit sink.

| Change | Delay at 875 and 125 nA | Result |
|---|---|---|
| sense device 2u/1u or 4u/1u | 12.8/16.4 and 15.5/20.1 ns at tt | its gate loads det |
| sink cascode 3u | no pulse within the window at 125 nA | det is heavier |
| sink cascode 0.5u, or sink at l=0.5u | threshold moves 30 to 140 mV | rejected |
| six times the current (7.2u against 96 units) | 9.0/18.3 ns at slow, threshold 428 mV | snk grows with the sink |
| trip inverter skewed high (1.2u PMOS, 0.6 um NMOS) | 9.5/17.6 ns at slow | no gain, det is the slow node |
| 20 fF more on snk | 9.4/18.3 ns at slow, against 9.3/17.9 | snk is not the slow node |
| sense device to vssa instead of snk | 9.7/20.9 ns at slow | the return into snk is worth about 3 ns |
| sense load of an eighth of a unit | 9.3/18.0 ns at slow | no gain |
| cascode gate from a local two-diode line, sense device to vssa | 6.8/1.0 ns at fast, 46 ns at 875 nA at slow | onset does not track the knee |
