# Detection delay against membrane slope

The first neuron gave detection delays of 40, 19 and 14 ns at 125, 500 and 875 nA. The excess current of the threshold device charges the detector node, so the delay grows roughly as one over the square root of the slope. At 125 nA the membrane falls about 0.5 mV/ns, and the excess grows by only a few nA per ns, while det has to rise from the knee of the cascoded sink (about 0.1 V) to the onset of the next device (0.2 to 0.35 V) before anything else moves.

## Second cut

The second cut returns the sense device's current into the sink's cascode node (snk), so that as it turns on it takes sink current away from det, which is a local positive feedback with its onset close to the knee. The membrane feedback, current limited from vbn, is switched on by the trip node after the sense stage has decided, so it draws no charge before the trip. The detector node is kept light (0.5 um cascode, 1 um sink cascode, 0.3 um clear device).

| Corner | Delay at 125, 500, 875 nA | Run |
|---|---|---|
| tt | 12.3, 9.4, 8.0 ns | `signoff sim signoff/dabra.toml neuron --corner tt` |
| slow | 21.1, 12.2, 9.8 ns | `signoff sim signoff/dabra.toml neuron --corner slow` |
| fast | 2.0, 6.5, 6.6 ns | `signoff sim signoff/dabra.toml neuron --corner fast` |

The delay still follows the slope at tt and slow, and the lost time changes by 7.1 ns at tt, 11.1 ns at slow and 3.2 ns at fast between 125 and 875 nA, so the change of 1 ns or less (R2, R22) is not met. At fast the delay is shortest at 125 nA, which was not looked into further.

## Detectors that were tried

Each was run at 125 and 875 nA on a scratch harness with the bias cell, a 215 fF capacitor and an ideal current, with the delay taken from the static trip crossing to the sense node.

| Detector | Delay at 125 and 875 nA | Result |
|---|---|---|
| feedback device gated by det, onto mem | 38 and 15 ns (tt) | the feedback device turns on about 0.25 V above the knee |
| NMOS diode on det with its mirror onto mem | 30 and 14 ns (tt) | same dead zone, now below the diode's onset |
| sense device returning into snk | 25 and 8 ns at tt, slow and fast | kept, the spread does not change with the corner |
| feedback device from mem into snk, gated by det | lost 2.1 and 1.1 ns at tt, 43 and 15 ns at slow, -6 and -0.7 ns at fast | rejected |

The last one balances charge drawn from the membrane before the trip against the delay after it. The charge before the trip follows the NMOS threshold voltage, so the balance found at tt is lost at both corners. A feedback that draws charge before the trip moves the effective threshold with the input current, and one that starts after it leaves the dead zone, so the slope dependence can only be reduced by a faster detector node (more sink current or less capacitance on det), which costs supply current near the trip.
