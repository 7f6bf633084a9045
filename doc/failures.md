# Design failures

Each failure met while building Wakrel, with its cause and the fix that the design now carries.

## Benches

- `bgr_loop` set `crossing` to 0 before its `meas`, and a failed `meas` keeps the old value, so a loop gain that never crossed 0 dB printed a phase margin of 180 degrees. It now starts from -1 and prints no margin without a crossing, which a run with the sweep cut to 1 kHz confirmed.
- `load_step` took its lowest value over both steps, so the droop after the rise hid a burst of the kick loop after the release (1.684 V at tt with ripple on). Each step now has its own window.
- `startup` used a fixed 50 ns step, so a 10 ms ramp would have cost 200,000 points and about 580 MB. The step now follows the ramp and only the needed nodes are saved.

- The ripple sine fit accepted an output whose mean lay inside 1.71 to 1.89 V while it swung outside that window. It now checks the lowest and highest sample too.
- The `ripple` bench wrote no data, so its post script found no file. Cause: the deck wrote `ripple_50mv` and `ripple_200mv`, while the script reads the same names with `.dat`. Fix: the deck names the files with their extension.
- The `iq`, `startup` and `load_step` benches printed their figures even when the regulator never started. Cause: `meas` prints its result as soon as it runs, ahead of the working-state guard. Fix: the figures come from vector expressions, echoed only inside the guard.

- Two transient averages of the output at 0 and 5 mA differ by tens of microvolts, which is the simulator's resolution, so `load_regulation` read noise (0.009 to 0.158 mV/mA). It now integrates the closed loop's output impedance at 10 Hz over 0, 1, 2.5 and 5 mA.
- The first operating points of that deck took the input's PWL value at time zero, 0 V, so every point was the dead state and the output impedance read 88 kOhm, the divider's. The input now has a DC value of 3.3 V and its PWL starts there, and the dropout run starts from the same settled state.
- `iq` read its current from a window 140 us into a 150 us run. It now runs 400 us and prints only when the means over 300 to 350 us and 350 to 400 us agree within 0.5 uA. Both windows gave 139.97 uA at tt, with 50 ns and with 10 ns steps.
- The stabilizer's start-up bench took its final current with `meas avg` over the last 10 us, which on a 100 ms ramp held no time point and returned 0 uA. It now averages the last 50 us by vectors.

## Stabilizer and bandgap core

- A `.dc temp` sweep of the bandgap gave a meaningless drift figure, because the DC analysis landed in the zero-current state at some temperatures. `bgr_tc` now runs one ramped transient at each temperature.
- A deck parameter named `ln` clashed with ngspice's built-in function and stopped the run with "Undefined parameter". The blocks now use fixed lengths.
- An NMOS with L = 32 um has no model bin in the kit. Long devices are series stacks of L = 20 um.
- The first OTA input pair (W = 40, L = 4) gave a VREF sigma of 13 mV, and a larger pair alone barely helped because the NMOS load dominated. The pair is now two W = 80, L = 8 devices a side over a W = 10, L = 20 load in series, for about 5 mV.
- The stacked OTA load put its mirror node at 1.28 V against the shunt gate's 0.97 V, about 1.1 mV of systematic offset. A W = 10 load (1.09 V) and a W = 5, L = 4 shunt (1.05 V) brought the two together.
- The bandgap loop margin fell to 45.6 degrees at ff_hot, because the top-node pole (about 150 kOhm with the next stage's 5 pF) sat at the crossover. A 92 kOhm `res_high_po` in series with the 5.2 pF compensation MIM gives 74 to 78 degrees.
- VREF carried only -11.5 dB of the 1 MHz input ripple, because the wells of the OTA input devices sat on `vin` and coupled ripple into `ota`. Their bodies now go to the tail (-30 dB), and MIM from the stabilizer's `pgate` and `pcas` to `vin` brings it to -32 dB.
- Two `signoff sim` runs of the same bench at once empty each other's build folder, so parallel runs need their own `--out`.
- While the start-up comparator held the shunt off, the top-node source drove VREF to 1.5 to 2.0 V (1.98 V at ss_cold on a 10 us ramp). The shunt is now preset as a diode on `vref` until the OTA runs, so VREF waits near 1.1 V and rises to its target from below.
- A preset fed from a fixed share of the top-node current needed about 1 us to charge the 5.2 pF compensation MIM, and the comparator let go within 0.2 us, so VREF still reached 1.78 V at tt. The diode preset replaced it.
- Presetting only the shunt gate let the compensation MIM lag behind its 92 kOhm resistor, and charge sharing at the release pulled the shunt gate from 0.65 to 0.33 V. The MIM's node is now tied to `vref` as well.
- A preset that let go as soon as the comparator did, or on a replica of the OTA's headroom alone, released before the OTA's tail and mirror had charged their large gates. The OTA then pulled VREF to 0.56 V at ff_hot and the comparator fired again. The release now also waits for a copy of the OTA mirror to carry current and for a 2 us delay.
- With the mirror copy alone, the OTA's imbalance in the preset state passed the copy at part headroom, and `ready` came at VREF = 1.02 V (ff_hot, 1 ms ramp). Both senses are now required.
- Stacking both senses in one branch starved the upper device, and the preset never let go. Each sense now has its own comparator.
- On a 10 ms ramp the hand-over cycled every 3.5 us near 1.9 V of input. The pull-ups of the two senses now drop by half once the preset has let go.
- Two long PMOS bleeders meant as the default of `ready` sourced 0.17 to 0.35 uA and kept it from falling. They were removed, since the MIM to `vin` and the bias-fed pull-downs give the default.
- A PMOS of L = 50 um has no model bin (the largest L is 20.2 um), and ngspice stopped with "could not find a valid modelname".
- The first preset made the 1 MHz ripple on VREF up to 5 dB worse. The transmission gate's PMOS gate had coupled `vin` into its well on `vref`, a delay MIM to `vin` reached the OTA mirror through the copy's drain, ripple on the delay nodes reached `nbias` through the sink drains, and the new loads on `pbias` weakened its tracking of `vin`. The PMOS gate is now pulled to `vref` when off, the delay has a node of its own, keepers hold the delay nodes low, and the `pbias` MIM grew from 20 to 30 um square.
- Shortening two `pbias` sources to L = 2 um moved them into another model bin, changed their current, and left the shunt sense at mid-rail at ff_hot, where the preset cycled. They are back at L = 4 um.
- When the amplifier's soft start begins, its filter draws up to 2.8 uA from `vref`, which starved the shunt, re-armed the preset and cost 10 us of start-up at ss_cold. The shunt sense now counts only for the first release.

- The stabilizer's start-up leg fired once, through a MIM, on the ramp's edge. On a 100 ms ramp at ff_hot its `start` node peaked at 35 mV and the core started from leakage, and nothing would have restarted it at a steady input. A unit copy of the core current on `nbias` now holds `start` low against a stack of four long PMOS gated by `ncas`, so the injector pulls `pgate` down whenever the core current is low. With `nbias` forced to `vss` for 20 us at 3.6 V (ff_hot, a development deck) the core came back to 3.11 uA within 2 us. At the hot corners on a 100 ms ramp the core still starts by itself at 1.05 to 1.15 V of input before the stack conducts, so there the printed `start_peak_v` shows no firing (13 mV at ff_hot).

## Error amplifier and pass stage

- The regulated cascode at `comp` peaked near 10 MHz and left 3.9 dB of gain margin at 5 mA. Node `comp` carries the 20 pF of Cc, so a high-gain boost amplifier made its local loop a double integrator. A short-channel PMOS load now holds the boost gain near 30, and about 20 uA of boost current lifts its pole, for at least 11 dB of gain margin.
- The amplifier offset was 6.3 mV sigma and up to 22 mV, because the fold took unit sinks at 3 to 4 uA and the branch-current mismatch over gm1 (10 uS) dominated. A local strong-inversion fold line, 1 to 2 uA branches and a long PMOS mirror bring it to at most 4.3 mV over 60 samples at tt.
- After that change a load release drove `vout` to 3.06 V, because the class-AB pull-up ran through the slow long mirror. A separate kick that senses the collapse of the boost node, with no standing current, holds the peak to 1.87 V at tt.
- A droop pull-down placed at `gate` fought the Cc loop and the kick in a relaxation oscillation. It now injects at `comp`, so the cascode conveys it.
- A 30 uA droop pull-down limit-cycled between 1.71 and 1.93 V at ss_cold with no load after a release, and start-up peaked at 1.91 V. It is now 6 uA with a 1:8 threshold pair.
- The first ss_cold DC rejection was 49 dB, because the output had not settled by 80 us with only the 2 uA tail to slew the gate. The droop pull-down also speeds the start-up, and the figure is now 79 dB.
- The first cut's start-up hold let go of `gate` once `pbias` and `vfilt` were up, at 1.0 to 1.2 V of input, but the input pair controls `gate` only above 2.6 to 2.7 V. On a 1 ms ramp `vout` followed the input to 2.06 V at tt and 2.18 V at ff_hot. The hold now releases on a replica of the amplifier's tail and input device against `vref` (about 2.7 V of input at every corner) and on the bandgap's `ready`, and a soft start brings the amplifier's reference up from the present output.
- A replica input device at eight times the real pair's current density released 0.2 to 0.5 V late (3.0 V at ff_hot, too near the 3.05 V ripple trough), and one at twice the density released before the real tail saturated. Four times the density leaves 0.05 to 0.10 V of margin at every corner.
- The soft-start switch at the `vref` end of the filter disconnected the string from `vref`, and its first charge pulled VREF down by 0.2 V. The switch now sits at the capacitor end.
- Without a latch, the filter's pull on `vref` at the release dropped `ready` and the hold engaged again. The hold now keeps its release until the headroom replica falls.
- The hold's latch and the bandgap's preset have no unique DC solution, so the `loop` bench's operating point and every point of the `ldo_dc` DC sweep fell back on ngspice's 10 us transient op and came out unsettled or dead. `loop` now runs a 200 us transient op, and `ldo_dc` takes settled points of one transient.
- `pcas` sat too high for the long strong-inversion mirror (0.37 V across it). A narrower, longer `pcas` diode (W = 1 um, L = 6 um) fixed it.
- A DC sweep in `line` landed the bandgap in a false operating point (VREF 1.688 V, `vout` 2.53 V). `line` now ramps to 3.15 V, holds, steps to 3.6 V and holds again, and takes both ends as settled states of one transient.

- The amplifier compared `fb` (two thirds of the output) with VREF, so it needed 2.56 to 2.74 V of input, and a hold with hysteresis below the 3.05 V ripple trough had no room. It now compares the divider's lower joint (a third of the output) with VREF/2 from a twelve-unit string on `vref`, and the pair doubles its gm (W = 192, L = 4) to keep the main loop's crossover. Its need fell to 1.72 to 1.88 V.

## Output sink and droop sense

- Moving `fb` to a third of the output halved the signal that the droop sense's 8 pF took from it,
  and the 1 us droop grew from 1.578 to 1.424 V at tt and from 1.477 to 1.329 V at ff_hot. The change
  was checked on start-up, `ldo_dc`, `loop` and `ripple` only, and the sign-off run that followed
  showed it. Csense is now 16 pF. The first look blamed 1 pF of Cff, which had gone in together
  with the divider change in that comparison; Cff alone moves the droop by under 1 mV.
- A copy of the kick current driving the output sink chattered like a one-shot slope trigger, and the output fell to about 0.02 V after a release. Speeding up the kick's recovery turned the same path into a 50 ns relaxation oscillation. The sink is no longer driven from the kick.
- A capacitor from `comp` to an isolated sink gate was stable but weak, because `comp` rises only about 0.35 V on a release, and the 100 ns peak came down only to 2.24 V. The sink now follows the much larger fall of `boost_c`.
- L = 0.5 um mirror devices feeding the sink raised its standing current to about 60 uA through drain-induced barrier lowering, and `iq` reached 164 uA. The bias devices are L = 1 um or longer at 0.1 uA.
- A gate pull-up driven from `high` with a standing current added 2.7 to 3.7 mV of output offset. The share path is class B, a copy of the pull current less a 0.5 uA offset.
- A 2 pF coupling capacitor onto `high` made the sink loop ring at 12 MHz, and the sink rectified it and pulled the output down to 0.74 to 1.5 V. `XChigh` is 0.13 pF.
- Any load on `boost_c` cut the gain margin at ss_cold and 5 mA from 11.3 to 5.7 dB. A separate device adds 20 uA of boost current, which is most of the rise of `iq`.
- With the share path at 1:1 the sink reached only 0.5 mA while chattering near 5 MHz, and the pass device's tail lifted `vout` to 2.00 V at tt on a 1 us release. At 16 times the share lifted `gate` past its no-load level and the output undershot to 1.71 V, and at 8 times the peak was 1.90 V at ff_hot. It is 11 times.
- Sensing a half-current copy of the boost amplifier instead of `boost_c` saved 10 uA but made the sink pulse at 10 MHz, and the release undershoot at ss_cold reached 1.58 to 1.69 V. It was not kept.
- The release with the sink in place is a burst of 3 to 10 MHz pulses of the sink and share path, not a smooth response, and one ff_hot point moved from 1.868 to 1.903 V with only the stop time and the save list changed. The rows hold with margin of 15 to 30 mV, and the sink was also run at 0.9 and 1.1 us edges.
- A droop pull-down placed at `gate` fought the kick in a relaxation oscillation (0.61 to 1.27 V). The droop sense pulls through `comp`.
- A droop sense active during releases answered the kick's own undershoots and raised the release peak by up to 80 mV. It is held off from the kick's `release` node for about 1.7 us.
- A lock device gated by `boost_c` loaded the boost amplifier and cut the gain margin at 5 mA to 7.3 dB at ss_cold. The lock now acts on the mirror node.
- A 0.25 uA dead band let channel-length modulation push the copy past its floor at ss_cold, so the sense drew current at rest and moved `vout` by 1.6 mV. A 0.5 uA band passed the nominal runs, but in the sign-off's `ldo_dc` with 20 samples it was overcome in 5 samples at ss_cold, where the pull on `comp` held the loop open and the output followed the input up to 2.1 V. The band is 1 uA, which costs droop (1.478 V against 1.602 V at ff_hot).
- Sense gain above about 200 pF of effective capacitance (1:30, or a 4 uA sense bias) made the droop response ring at ss_cold and ff_hot. It stays at 1:20 with 8 pF.
- The existing 1:8 droop pair turns over about 250 mV below `vfilt`, not 60 mV, because its devices are in strong inversion, so it hardly helps a 1 us step. Its comment now says so.
- A level droop path with a 12 uA pull saturated `gate` in dropout, and the brown-out peak reached 2.275 V (ss_cold, dip to 2.5 V with 50 us edges, 5 mA). It stays at 6 uA.
- The 8 pF droop sense on `fb` makes `fb` lag `vout` above about 500 kHz, which raised the release peaks by 0.3 to 16 mV before the sink was merged.

## Class-AB gate driver, hold with hysteresis and Cff (not landed)

These were built and simulated on the extracted core with the amplifier and pass stage from their
schematics, at tt, ss_cold and ff_hot without samples, and none of them went into the design,
because each broke a row or a planted fault that the landed design meets.

- A linear class-AB gate driver replaced every helper of the output stage (the release kick, the
  sink drive through Chigh, the share path, the droop pull-down and sense, the hold-off). The
  cascodes at `comp` and `fold_m` drew from PMOS diodes, and copies of their current fed square-root
  stacks whose followers drove a W = 32 pull-down and, from the complement, a PMOS pull-up and the
  sink's feed, with a 1:600 copy of the pass current weakening the pull-down as the load grew, 1 pF
  of Cff and 25 pF of Cgv. Its loop kept 57.8 degrees or more at every load and corner and 38.7 and
  39.8 dB of rejection at tt and ff_hot, but the 0 to 5 mA step still fell to 1.54 to 1.63 V, a 1 us
  release peaked at 2.00 to 2.09 V and a 100 ns one at 2.5 V in pulses, ss_cold at 5 mA sat at 0.5 to
  0.9 V for tens of microseconds after a fast edge (settling 66.7 us), and the driver's short
  mirrors raised the offset to 17 mV (vout_high 1.915 V). Three attempts on the droop, in order: a
  follower on `boost_c` onto a wide pull-down (1.47 to 1.62 V, and the gate latched low when the
  pull-down took the cascode's headroom); the same with diode-fed cascodes and 10 kOhm of
  degeneration (1.55 to 1.62 V, 10 to 20 degrees at 5 mA); separate stacks (1.62 V, and a 5 MHz limit
  cycle at 5 mA with less degeneration). The cause is common to all three. During a 1 us edge the gate
  needs a charge gain of about 7 over the 1 to 2 uA that Cc delivers, and any law that gives that at
  1 uA gives 20 or more at a few uA, which the inner loop at 5 mA cannot take, because its crossover
  is gm times that gain times Cc over Cg and C_L. A gain that follows the load both ways (high at
  light load, low at 5 mA) is the direction left.
- A hold with 0.3 V of hysteresis (a replica at twice the pair's density, its gate on 9/12 of VREF
  while released and on VREF while held) engaged at 1.86 to 2.13 V and released at 2.19 to 2.47 V
  over the corners and crossings with mismatch, with no chatter. With the landed output stage it
  broke `brownout_peak` at 5 mA (1.924 V at tt, 2.056 V at ss_cold, dips to 2.5 V with 1 us edges):
  below about 2.6 V of input the amplifier cannot pull `gate` below about 0.85 V, the pass device
  needs 1.72 V of gate drive at ss_cold, the output sags while the hold stays released, the loop winds
  up, and the output overshoots when the input returns. The landed hold engages at 2.7 V and switches
  the rail off in those dips, which hides the windup and leaves E5's chatter. The lower hold waits
  for a driver that pulls `gate` to within 0.5 V of `vss`.
- 1 pF of Cff (MIM from `vin` to `comp`) on the landed output stage gave 43.0, 52.8 and 39.0 dB of
  rejection at tt, ss_cold and ff_hot and kept `ldo_pm` at 68.4 degrees, and it raised the 1 us release
  at ff_hot from 1.862 to 1.880 V. At ss_cold the cancellation is so deep that the model read 58.2 dB
  against the transistors' 52.8 dB, which breaks `model_agree` (5.5 dB), and the 50 and 200 mV runs
  differ by 1.8 dB there, so the sink's rectification of the ripple, which the model leaves out, sets
  what is left. With Cc drawn at a fifth, Cff still held the model at 25.7 to 29.4 dB, so the planted
  Cc fault was no longer caught. 0.8 pF kept the model within 1 dB but left ff_hot at about 32.6 dB.
  Cff waits for the driver, whose sink drive no longer rectifies the ripple, and the Cc fault must
  then be aimed where Cff does not cover it.
- The three boost loads (W = 4, L = 0.5) were drawn as ten-unit copies of `pbias` (W = 80, L = 4) to set
  their current by ratio. The higher load resistance raised the boost gain past the cap that the
  short loads gave, and the loop at ss_cold and 5 mA went unstable (-15.7 degrees), while the input
  current at ff_hot only fell from 211 to 196 uA. The ratio bias needs the amplifier devices shortened
  as well, as the class-AB driver above had them.

## Output stage with a load-following bias

The helpers above were replaced by one linear stage: Cgv cut from 17 to 0.5 pF and Cc from 20 to
10 pF, so that the gate's charge for a 0 to 5 mA step falls from about 12 to about 1.1 pC, a tail of
8 uA, and a 1:150 copy of the pass current that adds the same current to both fold nodes. These are
the failures met on the way, each in a development run at tt, ss_cold and ff_hot.

Removed with it, since the stage does their work: the release kick on `boost_c`, the sink drive
through Chigh and the `pull` port, the 800 um sink, the class-B share into `gate`, the droop
pull-down on `fb`, and the capacitive droop sense with its dead band and its hold-off.

- With Cgv at 0 and Cc at 10 pF but a fixed 2 uA in the current buffer, the inner loop crossed near
  20 MHz at 5 mA against a phase crossover of 22 to 32 MHz, and `loop` was unstable at tt and
  ss_cold. The buffer's regulated cascode now carries the load-following current (22 uA at 5 mA and
  tt), which moved the phase crossover to 55 to 70 MHz.
- The pass copy first sat in the amplifier. Its current then came from `vin` behind the bench's
  1 Ohm on the amplifier's side of Tian's probe, a path around the probe about as large as the whole
  loop gain at DC, and `loop` read -180 degrees at 1 Hz. The copy is now part of the pass stage, with
  its drain on the port `sense`.
- Without a limit, the copy drove a gate held low into a latch: at ss_cold the transient op settled
  with `vout` at 3.12 V at 0 and 1 mA. A PMOS of 12 pbias units now feeds the copy's source.
- Unfiltered, the copy's path through `comp` outran its path through the mirror above about 30 MHz,
  and with half the old boost current the loop at ss_cold and 5 mA peaked near 50 MHz (-4.8
  degrees). The copies now follow a 200 kOhm and 1 pF filter, and the comp boost keeps both of its
  short loads (27 uA at ss_cold).
- Setting the comp boost's current by ratio (a short diode on one unit, 15 uA at ss_cold) and adding a
  load-following PMOS copy into `boost_c` each made `loop` unstable at ss_cold (at 50 MHz for the
  first, at 3 MHz at 1 and 5 mA for the second, where the copy moved `comp`). Only the fold_m boost is
  now set by ratio, at an eighth of the width and current of the comp boost so that the two fold
  nodes sit at the same voltage. Before that width change the output rose by 5 mV from 0 to 5 mA at
  ff_hot, because the load-following sinks saw different drain voltages.
- 1 pF of Cff on this stage overcancelled (24.5 to 26.1 dB); 0.25 pF left 34.0 dB at ff_hot, 0.34 pF
  gave 37.8 to 46.1 dB with a deep null at ss_cold, and 0.45 pF gives 39.9 to 41.9 dB.
- With Cgv at 0.5 pF nothing held the gate at `vin` on a 10 us ramp before the stabilizer ran, since
  the hold's `enabled` was pulled down only by a unit sink. `vout` followed the input to 2.34 to
  2.37 V at tt and ss_cold with no load. `enabled` is now an inverter of `held`, and a 0.2 pF MIM
  lifts `held` with the input, so the hold is engaged from the first volt of a fast ramp.
- The pass device at no load sat in deep subthreshold, and after a 1 us release `vout` came down on
  the divider's 20 uA alone (ringing figure 11 to 18 mV). A sink on `vout` with its gate on `comp`
  now stands at 2 to 6.5 uA over the corners, and the figure is 2 to 8 mV.
- A hold with 0.3 V of hysteresis (engage replica on 10/12 of VREF at the pair's density, release
  replica on VREF at eight times that) engaged at 2.03, 2.16 and 1.90 V and released at 2.36, 2.46
  and 2.26 V at tt, ss_cold and ff_hot without chatter, and met the hold, start-up and 0 mA
  brown-out rows. At 5 mA it broke `brownout_peak` (1.928 V at tt and 2.062 V at ss_cold, dips to
  2.5 V with 1 us edges) and `brownout_ripple_peak` (1.995 to 2.014 V at a mean of 2.4 V). The cause
  is the gate's floor, not windup: the pull-down at `gate` is an NMOS cascode over `comp` (about
  0.93 V), so below about 2.6 V of input at 5 mA the pass device needs a gate under `comp`, the
  cascode enters triode, the Cc loop is lost and the output carries the ripple, and the return lifts
  it by 0.09 to 0.22 V. A soft start that restarts when `fb` sits 40 mV under `vfilt` for 1.5 us did
  not help and fired during every power-up. This was run with the old output stage, and the new one
  has the same floor, so the landed hold (about 2.7 V) stays.

## Drawn core

- Magic read the first layout's device cells without the well that their row drew, so every PMOS diffusion read as a p-tap outside a well, with 297 DRC errors in a two-row trial. Magic interprets each GDS cell on its own. The script now writes one flat cell.
- The 4-finger OTA input devices left diffusion more than 15 um from a tap (LU.3). Every device now has a tap column on each side, on the row's tap strip.
- The kit's PNP cell carries the text labels Emitter, Base and Collector, which would have named nine emitters alike once the cell was flattened. The script drops the labels of the cell that it reads.
- The first resistor array reserved room for the bottom exits by the strings' entries only, so the exits of odd strings ran over the strips (metal1 spacing). The exits now follow from each string's strip count.
- `bgr_start`, `bgr_tc` and `bgr_loop` read the shunt's drain current by its device name, which the extracted netlist does not keep, so all three printed nothing. They now read a copy of the shunt in the bench, driven from `shunt` and `vref` through ideal followers, which loads neither node.
- Before its inverter has a threshold voltage of supply, `ready` sits at half the input through its drawn wiring, and `bgr_start` took that as the rise of `ready` at 4 ps. The rise now counts once the input is past 1.5 V.
- The drawn wiring added 176 fF to `preset` and 147 fF to `ready_n`, the two delay nodes, so `ready` came 6.1 us after a 10 us ramp at tt instead of 3.0 us, and the regulator settled in 47.3 us at ss_cold and 5 mA against 42.4 us on the schematic. The delay MIMs now sit beside the bandgap's logic, which sits at the trunk end of its row (101 and 83 fF of wiring), and they are cut from 15 and 12 um to 13 and 10.5 um. In single runs of `signoff sim` on the extracted core, `ready` then came 3.97 us after the ramp at tt and settling took 43.9 us at ss_cold and 5 mA.
- The planted fault `stab_startup_open` patched the stabilizer's schematic only, and once the drawn core was signed off the extracted netlist still had its injector, so no row failed. The patch now cuts the drawn injector's drain too, and the fault rebuilds the GDS.
- The layout script's cut placement rounded a negative count of cuts up to one, so a contact row with no room would have been drawn anyway. Its test of a row too short for a cut found this, and the count now rounds down.
- Once the sign-off simulated the drawn core, `make table` needed `build/gds/wakrel_core.gds` but did not build it, so on a fresh clone its benches would have found no layout. It now draws the core first.

## Model

- The first output stage read back from its port admittances put the row sum of `vout` to ground and then stamped the output sink's transconductance a second time, and it took the divider's top conductance off a sum that never held it. The vout diagonal was off by the sink's gm less the divider's conductance, and the load capacitance also held Cgd and the drain junction. At 5 mA the error was under 0.05 dB at 1 MHz, so agreement alone did not show it. A test that stamps a synthetic stage back found it, and the load now excludes the sink's gm and takes the row sum's capacitance as it stands.
- The reference drift deck measured each temperature into a vector of the transient's plot and then destroyed that plot, so nothing was left to print. Each temperature now prints its figures before its plot is destroyed.
- The first noise deck of the amplifier held `comp` with a source, which would have shunted the noise currents of the devices at `comp` away from the gate. `comp` is left free, and the gate is held through a noiseless 1 kOhm.
- The integral of noise, the device parser and the series area of the error budget each returned a number from input that they should have refused (a sweep short of the band, a device without W or L, a stack of unequal widths). Their tests found this, and each now fails.
- The model's 1 MHz figure was the circuit's own AC result. The amplifier entered as 20 measured complex arrays, one value per frequency, so the model matched an AC run of the whole regulator (25.659 against 25.665 dB at tt) and no named element carried the answer. The model is now built from named elements with fitted poles, and the stitched admittances are printed beside it as a cross-check (`stitch_rej_1m_db`).
- The first fits left each path's gain free, and the model's DC rejection came out at 50 dB against the stitched 75 dB at tt and 5 mA. The buffer's 33 uS feed-through from `vin` enters at `comp` and, times the buffer's current gain, at `gate`, and the two cancel to about 1 nS, so a gain off by 1e-4 upsets the balance. Every fit now holds its gain at the 10 Hz value.
- The rational fit put a pole in the right half plane for some orders (the `ncas` feed-through with one zero and two poles over 10 Hz to 10 MHz at tt). Such a pole is now reflected and the numerator refitted, and the order of each path is fixed and stated.
- The PNP's mismatch term took the IS coefficient alone. The kit scales XTI by the same draw (XTI = 5(1 + mm_is), IS given at 30 C), so at 105 C the term is 2.1 times as large. It now carries that factor.
- After `fb` moved to the divider's lower joint against VREF/2, the error budget still referred the amplifier's offsets to VREF (half their share at the output), missed the middle divider unit and had no term for the VREF/2 string. It now follows the resistor strings by their nodes and refers the offsets to the tap's voltage.

## Modes

- The `enable` bench first chose its `en` waveform with a B source of four nested conditionals. With five modes, mode 3 ran mode 4's slow ramp, so its end window was disabled and printed "dead". A rerun of the deck that printed `v(en)` at time zero showed the wrong branch. The waveforms are now summed with weights set by parameter conditionals, and a saved run of mode 3 shows `en` at 10 kHz.
- The first probe of the enable shifter's output named it inside its subcircuit (`xldo.xea.xenable.awake`), which ngspice does not keep for a port. The bench reads the amplifier's net `xldo.xea.awake`.
- With the trim's selector drivers on `vin`, every switch that was on coupled the input's ripple from its gate into `fb`, and the 1 MHz rejection fell to about 34 dB. The drivers now run from a quiet line, `vin` through five long PMOS and 2 pF (about 45 kHz).
- Through the tap string and its five switches `fb` sits about 80 kOhm from the divider, and that lag raised the ringing after a 1 us release from 7.7 to 12.6 mV and the release peak to 1.891 V at tt. Wider switches did not help (13.6 mV at W = 4 um). Cfb, 1 pF from `vout` to `fb`, brought the ringing to 1.8 mV.
- Row `trim_low` is missed (1.776 V at 3 sigma at tt, 1.773 V at ss_cold, against 1.782 V). A trimmed part drifts 5 to 10 mV down at both ends of the temperature range, and in some samples the amplifier's offset moves by up to 5 mV at `fb` between 5 mA and no load, which the untrimmed `ldo_dc` shows too. It stands in `signoff/pending`; no fix has been tried yet.
- In a 0.5 V dip at 5 mA and ss_cold, `vout` emptied in under a microsecond, before the `vout`-powered stages of pgood could act, and pgood stayed at 0.58 to 0.72 V for 21 us. A collapse detector, a 0.5 pF store of `vout` driving an inverter from the input side, now pulls pgood down.
- pgood's cross-coupled loads were taken to give 1.3 to 2.4% of hysteresis, from the pgood bench, which forces the output at 2 mV/us. On the same deck at 0.05 mV/us, and on 10 ms ramps, the two thresholds nearly coincide at tt, ss_cold and ff_hot, so that figure is mostly the delay of a comparator on a 0.3 to 0.7 uA tail, and the latch is only just bistable. No fix has been tried, and the static hysteresis stands in `signoff/pending` (`pgood_static_hysteresis`).
- At ss_cold with no load, a dip to 0.5 V with 1 us edges leaves the output near 1.0 V on the pass device's drain-to-well diode, where the four long PMOS that pull `silent` up from `vout` barely conduct. `silent` rises only part way and falls back, the delay reset does not fire, and pgood stays at the output's level for about 10 us, until the collapse detector acts near 0.8 V. The brownout bench passes because its five MIM plates, at that corner's high capacitance, hold the output up longer. With an ideal 500 pF in their place the same deck misses `brownout_pgood_out` there and still passes at tt. No fix has been tried (`pgood_cold_dip` in `signoff/pending`).
