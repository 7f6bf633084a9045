# Design failures

Each failure met while building Wakrel, with its cause and the fix that the design now carries.

## Benches

- The ripple sine fit accepted an output whose mean lay inside 1.71 to 1.89 V while it swung outside that window. It now checks the lowest and highest sample too.
- The `ripple` bench wrote no data, so its post script found no file. Cause: the deck wrote `ripple_50mv` and `ripple_200mv`, while the script reads the same names with `.dat`. Fix: the deck names the files with their extension.
- The `iq`, `startup` and `load_step` benches printed their figures even when the regulator never started. Cause: `meas` prints its result as soon as it runs, ahead of the working-state guard. Fix: the figures come from vector expressions, echoed only inside the guard.

## Stabilizer and bandgap core

- A `.dc temp` sweep of the bandgap gave a meaningless drift figure, because the DC analysis landed in the zero-current state at some temperatures. `bgr_tc` now runs one ramped transient at each temperature.
- A deck parameter named `ln` clashed with ngspice's built-in function and stopped the run with "Undefined parameter". The blocks now use fixed lengths.
- An NMOS with L = 32 um has no model bin in the kit. Long devices are series stacks of L = 20 um.
- The first OTA input pair (W = 40, L = 4) gave a VREF sigma of 13 mV, and a larger pair alone barely helped because the NMOS load dominated. The pair is now two W = 80, L = 8 devices a side over a W = 10, L = 20 load in series, for about 5 mV.
- The stacked OTA load put its mirror node at 1.28 V against the shunt gate's 0.97 V, about 1.1 mV of systematic offset. A W = 10 load (1.09 V) and a W = 5, L = 4 shunt (1.05 V) brought the two together.
- The bandgap loop margin fell to 45.6 degrees at ff_hot, because the top-node pole (about 150 kOhm with the next stage's 5 pF) sat at the crossover. A 92 kOhm `res_high_po` in series with the 5.2 pF compensation MIM gives 74 to 78 degrees.
- VREF carried only -11.5 dB of the 1 MHz input ripple, because the wells of the OTA input devices sat on `vin` and coupled ripple into `ota`. Their bodies now go to the tail (-30 dB), and MIM from the stabilizer's `pgate` and `pcas` to `vin` brings it to -32 dB.
- Two `signoff sim` runs of the same bench at once empty each other's build folder, so parallel runs need their own `--out`.

## Error amplifier and pass stage

- The regulated cascode at `comp` peaked near 10 MHz and left 3.9 dB of gain margin at 5 mA. Node `comp` carries the 20 pF of Cc, so a high-gain boost amplifier made its local loop a double integrator. A short-channel PMOS load now holds the boost gain near 30, and about 20 uA of boost current lifts its pole, for at least 11 dB of gain margin.
- The amplifier offset was 6.3 mV sigma and up to 22 mV, because the fold took unit sinks at 3 to 4 uA and the branch-current mismatch over gm1 (10 uS) dominated. A local strong-inversion fold line, 1 to 2 uA branches and a long PMOS mirror bring it to at most 4.3 mV over 60 samples at tt.
- After that change a load release drove `vout` to 3.06 V, because the class-AB pull-up ran through the slow long mirror. A separate kick that senses the collapse of the boost node, with no standing current, holds the peak to 1.87 V at tt.
- A droop pull-down placed at `gate` fought the Cc loop and the kick in a relaxation oscillation. It now injects at `comp`, so the cascode conveys it.
- A 30 uA droop pull-down limit-cycled between 1.71 and 1.93 V at ss_cold with no load after a release, and start-up peaked at 1.91 V. It is now 6 uA with a 1:8 threshold pair.
- The first ss_cold DC rejection was 49 dB, because the output had not settled by 80 us with only the 2 uA tail to slew the gate. The droop pull-down also speeds the start-up, and the figure is now 79 dB.
- `pcas` sat too high for the long strong-inversion mirror (0.37 V across it). A narrower, longer `pcas` diode (W = 1 um, L = 6 um) fixed it.
- A DC sweep in `line` landed the bandgap in a false operating point (VREF 1.688 V, `vout` 2.53 V). `line` now ramps to 3.15 V, holds, steps to 3.6 V and holds again, and takes both ends as settled states of one transient.
