# Core size of the control flow

The first flow run of dabra_ctrl placed its 473 cells (8,074 um2 after synthesis, half of it in the 81 flip-flops) in a 100 um square core. That is 90% utilisation, so the placer raised its target density from 0.4 to 0.9, and the detailed router began with 260 violations. It cleared them in four iterations, but the detailed route took 110 CPU s. The core is now 140 um square, 20 um inside a 180 um die, at a placement density of 0.6 (45% utilisation). The router then began with 122 violations, ended with none, and took about 55 CPU s.

The same first run spent 150 CPU s in each of two global placement steps of about 22 s, on eight threads. The flow now runs on one thread (NUM_CORES = 1), and each step takes about 1 s.
