# Pump charge per interval falling with current

In the first cut the copies were steered by PMOS switches between mem and a dump node. tau_p at 125 nA came out about twice that at 875 nA with the dump on a diode-connected PMOS at about vdda - 0.25 V, and still changed by 18.5% at tt with the dump on vdda. The 1-finger trim bit had almost no effect. Cause: each steered copy drain jumped between the dump level and mem at every pulse, which moved a fixed charge of about 1.5 fC, and while both switches of a bit conducted at the start of the pump, vdda fed mem through them.

Fix: each copy now feeds an NMOS pair whose sources sit on the copy drain and whose drains are mem and vdda. The copy drain stays one subthreshold gate drop below vdda in both states, so it moves no charge between dump and mem, and the pair cannot pass current from the dump into mem at any point of a transition. The mem switch carries a half-width dummy on the complementary gate. With the dump on vdda, the pump bench (`signoff sim signoff/dabra.toml pump --corner tt`) gives a constant part of 0.17 fC at code 4 and steps of 0.57 ns or more.

## Attempts on the first cut

Each attempt below was run with the pump bench at tt on a scratch copy of the first cut.

| Change | T_p (ns) | tau_p at codes 0 to 7 (ns) | code 4 at 125 / 875 nA (ns) | Change with current |
|---|---|---|---|---|
| none | 24.65 | 3.79 3.77 4.42 4.39 5.73 5.70 6.37 6.33 | 4.14 / 5.33 | 20.7% |
| sense NMOS 0.3 um wide | 28.0 | 4.14 4.17 4.88 4.91 6.33 6.35 7.10 7.12 | 4.94 / 5.82 | 14.0% |
| sense NMOS 0.45 um wide | 30.37 | 4.38 4.45 5.20 5.26 6.74 6.80 7.60 7.67 | 5.50 / 6.16 | 9.8% |
| steering PMOS 0.15 um wide | 24.65 | 4.12 4.44 5.10 5.42 6.42 6.76 7.45 7.79 | 6.61 / 5.76 | 13.2% |
