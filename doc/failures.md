# Design failures

Each failure met while building Wakrel, with its cause and the fix that the design now carries.

## Benches

- The `ripple` bench wrote no data, so its post script found no file. Cause: the deck wrote `ripple_50mv` and `ripple_200mv`, while the script reads the same names with `.dat`. Fix: the deck names the files with their extension.
- The `iq` and `startup` benches printed their figures even when the regulator never started. Cause: `meas` prints its result as soon as it runs, ahead of the working-state guard. Fix: the figures come from vector expressions, echoed only inside the guard.

## Stabilizer and bandgap core

- A `.dc temp` sweep of the bandgap gave a meaningless drift figure, because the DC analysis landed in the zero-current state at some temperatures. `bgr_tc` now runs one ramped transient at each temperature.
- A deck parameter named `ln` clashed with ngspice's built-in function and stopped the run with "Undefined parameter". The blocks now use fixed lengths.
- An NMOS with L = 32 um has no model bin in the kit. Long devices are series stacks of L = 20 um.
- The first OTA input pair (W = 40, L = 4) gave a VREF sigma of 13 mV, and a larger pair alone barely helped because the NMOS load dominated. The pair is now two W = 80, L = 8 devices a side over a W = 10, L = 20 load in series, for about 5 mV.
- The stacked OTA load put its mirror node at 1.28 V against the shunt gate's 0.97 V, about 1.1 mV of systematic offset. A W = 10 load (1.09 V) and a W = 5, L = 4 shunt (1.05 V) brought the two together.
- The bandgap loop margin fell to 45.6 degrees at ff_hot, because the top-node pole (about 150 kOhm with the next stage's 5 pF) sat at the crossover. A 92 kOhm `res_high_po` in series with the 5.2 pF compensation MIM gives 74 to 78 degrees.
- VREF carried only -11.5 dB of the 1 MHz input ripple, because the wells of the OTA input devices sat on `vin` and coupled ripple into `ota`. Their bodies now go to the tail (-30 dB), and MIM from the stabilizer's `pgate` and `pcas` to `vin` brings it to -32 dB.
- Two `signoff sim` runs of the same bench at once empty each other's build folder, so parallel runs need their own `--out`.
