Design review
=============

The plan of Wakrel was reviewed before design work by reviewers who took no part in it, and a second
review of the plan followed. Rows R1 to R12 come from the first review and S1 and S2 from the second.
Rows C1 to C5 come from the review of the first cut in large signal, and D1 to D5 from the review of
the plan change that answered it. Rows E1 to E13 come from the review of the drawn core, the model and
the datasheet, and F1 to F5 from the review of the plan change for the output stage and the modes.
Each row below is a failing case that a review showed, with the fix that the design carries and the
test or run that covers it. A row whose covering run is not built yet says so and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An ideal 5 mA sink on ``vout`` drives the output tens of volts negative during the input ramp,
       because only the divider holds the node while the pass device is off.
     - breaks benches
     - Every bench loads ``vout`` with 500 pF of MIM and a cascoded ``nfet_g5v0d10v5`` sink mirrored from
       ``{iload}`` (``benches/load.spice``), which draws nothing at 0 V.
     - ``startup`` at 0 and 5 mA prints ``vout_ramp_min_v``; ``ripple`` runs at 5 mA.
   * - R2
     - Indirect compensation into a 10 uA cascode leaves the non-dominant pole pair underdamped at
       5 mA (zeta 0.26, about 27 degrees).
     - breaks ``ldo_pm``
     - A regulated-cascode current buffer at ``comp`` (gm_c about 1.9 mS at tt), sized by
       zeta = 0.5 sqrt(gm_c Cg C_L / (gm Cc^2)) >= 0.6.
     - ``loop`` at 5 mA, row ``ldo_pm`` at every corner.
   * - R3
     - The same pole pair resonates near 1 MHz and cancels the output capacitance, leaving 17.5 dB of
       rejection, and a model with an ideal ``comp`` is 12 to 17 dB off.
     - breaks ``psrr_1m``, ``model_agree``
     - Rejection comes from the inner loop through Cc with a strong buffer, and the model carries gm_c
       as the amplifier's measured input admittance at ``comp``.
     - ``ripple`` (row ``psrr_1m``), and the ``model`` bench's row ``model_agree`` at every corner.
   * - R4
     - A 100 pF Cgv puts the light-load second pole at 69 to 78 kHz, under a 100 to 150 kHz loop.
     - breaks ``ldo_pm``
     - Cg and Cc near 20 pF, loop bandwidth 40 to 80 kHz, p2 at least 2.5 times the bandwidth.
     - ``loop`` at 0 and 0.1 mA, row ``ldo_pm`` at every corner.
   * - R5
     - A 100 pF Cgv with 10 uA of slew needs 23.5 us after the ramp at ss_cold, and settling from
       t = 0 reaches 51 to 56 us.
     - erodes ``settle``
     - Cg about 20 pF, class-AB slew of at least 25 uA each way, settling timed from the ramp's end.
     - ``startup`` prints ``settle_us``, row ``settle`` at every corner.
   * - R6
     - Ripple on ``vref`` reaches the output as gm1 gm / (omega Cg), and a PMOS-fed top node leaves twice
       its share of the rejection budget.
     - erodes ``psrr_1m``
     - ``vref`` enters the error amplifier through a ``res_high_po`` and MIM low-pass near 30 kHz.
     - ``ripple`` (row ``psrr_1m``), and the model, which carries the core's ``vref`` ripple through the
       amplifier's measured ``vref`` path (row ``model_agree``).
   * - R7
     - A PMOS-input five-transistor OTA swings only 0.2 to 1.7 V, so it cannot drive a PMOS source
       whose gate sits near VIN - 1.2 V.
     - breaks the bandgap
     - The OTA drives an NMOS shunt on the core's top node, which a PMOS source feeds.
     - ``bgr_tc``, ``bgr_loop``, ``bgr_start``.
   * - R8
     - Once the core is extracted, the OTA output is an inner net and ``bgr_loop`` has nowhere to
       put its probe.
     - breaks ``bgr_pm``
     - ``ota`` and ``shunt`` are separate ports of ``wakrel_core``, joined in ``wakrel_ldo``.
     - ``bgr_loop`` breaks the loop at those ports of the extracted core (row ``bgr_pm``, every corner),
       and the drawn core labels both ports on metal.
   * - R9
     - A 5 to 0 mA load release cuts the cascode off, and only the load pulls the gate up, so ``vout``
       climbs to the input within 0.15 us and takes about 40 us to come back.
     - harms 1.8 V loads
     - A load-following bias: a copy of the pass current adds to both fold nodes, so the mirror's
       pull-up on ``gate`` carries about 20 uA at 5 mA when the release begins, with the class-AB
       copy from ``comp`` beside it. The kick of the first fix was removed with the other helpers (E4).
     - ``load_step``, the project's own rows ``load_step_high``, ``load_step_release_low`` and
       ``load_step_fast_high``, met at every corner with ripple off and on.
   * - R10
     - A bandgap start-up that releases at VREF = 0.5 V fails cold, where the OTA offset decides the
       sign in about half the samples.
     - breaks start-up
     - The start-up releases on core current (the drop across Q1's Ra).
     - ``bgr_start`` and ``stab_start`` with 10 mismatch samples at every corner and both ramps.
   * - R11
     - Several rows pass when nothing started: a flat output settles at once, a dead regulator draws
       nanoamperes, an off pass device shows 57 dB of rejection.
     - breaks benches
     - Every bench prints its figures only in the working state (output window, stabilizer unit
       current, OTA balance with the shunt on), and prints a ``dead:`` line otherwise.
     - The dead-state cases of ``tests/test_sinefit.py``, and the planted start-up-leg fault on row
       ``regulate_tt``.
   * - R12
     - ``ldo_dc`` as a ramped transient costs about 60 CPU minutes for its 180 runs.
     - breaks the CI time
     - A DC sweep, allowed because a zero-current state fails its own rows.
     - CI time recorded in the README.
   * - S1
     - A 40 to 60 uA common-gate current buffer on a 10 uS input pair turns a 1% branch mismatch into
       60 mV (3.3%) at ``vout``, and the accuracy budget sums to 5.7 to 7.3%.
     - breaks ``vout_low``, ``vout_high``
     - The buffer is a regulated cascode with 1 to 2 uA of standing current, and its boost amplifier
       gives gm_c of about 1.9 mS at tt. The fold branches come from a long strong-inversion line,
       and the amplifier offset is budgeted as branch-current mismatch over gm1.
     - ``ldo_dc`` with 20 mismatch samples, rows ``vout_low`` and ``vout_high``.
   * - S2
     - During start-up the amplifier's NMOS sinks turn on before its PMOS lines, pull ``gate`` down, and
       drive ``vout`` to the input for tens of microseconds while every row still passes.
     - harms 1.8 V loads
     - A start-up hold keeps ``gate`` at ``vin``. The first cut released it once the amplifier's PMOS
       line and the filtered reference were up, which row C1 showed too early. It now releases on
       sensed headroom and ``ready``.
     - ``startup`` prints ``vout_peak_v``, the project's own row ``startup_peak``.
   * - C1
     - The amplifier's hold let go of ``gate`` at 1.0 to 1.2 V of input, while the input pair controls ``gate`` only above 2.6 to 2.7 V, so ``vout`` followed the input to 2.2 to 2.4 V on a 10 ms ramp at no load.
     - harms 1.8 V loads
     - The hold (``wakrel_hold``) releases on a replica of the amplifier's tail and input device against ``vref`` at four times the real pair's current density, and on the bandgap's ``ready``. It latches until the replica loses headroom. A soft start brings the amplifier's reference up from the present output.
     - Rows ``startup_peak`` (10 us to 10 ms ramps, 0 and 5 mA, every corner), ``hold_release`` and ``hold_margin`` (10 samples, every corner), the planted fault ``hold_replica_ground`` on ``hold_margin``, and ``make ramps`` with 10 samples (``doc/ramps.md``).
   * - C2
     - While the bandgap's start-up comparator held the shunt off, the top-node source drove ``vref`` to 1.45 to 1.98 V, and ``vout`` reached 2.07 V on a 50 us ramp at ss_cold and 2.08 V after a dip to 1.0 V.
     - harms 1.8 V loads
     - The shunt is preset as a diode on ``vref`` until the OTA runs, so VREF waits near 1.1 V and rises to its target from below. ``ready`` asserts about 3 us after the preset lets go and falls at once when it re-arms. The amplifier's hold waits for ``ready``.
     - Rows ``startup_peak`` at 50 and 200 us ramps, ``brownout_peak`` and ``brownout_recover`` (dips to 0.5, 1.0, 1.5 and 2.5 V, 1 and 50 us edges, 0 and 5 mA), and ``bgr_start``'s figures ``vref_peak_v`` and ``vref_ready_peak_v``.
   * - C3
     - Nothing limited ``vout`` on a fast load release, and 5 to 0 mA with 100 ns edges peaked at 2.65 to 2.79 V.
     - harms 1.8 V loads
     - First a push-pull output (an 800 um sink driven from ``boost_c`` through 0.13 pF, with a class-B share into ``gate``). With Cgv at 0.5 pF and the load-following pull-up, the pass device now turns off in time by itself, and a 100 ns release peaks at 1.908 to 1.934 V in ``make signoff`` at commit 839786b. The old sink and share were removed (E4).
     - Rows ``load_step_fast_high`` (100 ns edges, at most 1.98 V), ``load_step_high`` and ``load_step_release_low`` (1 us edges), ripple off and on, every corner; ``loop`` at 0 to 5 mA shows the margin with the sink in place.
   * - C4
     - ``load_step`` took its lowest value over both steps, so the droop hid a burst of the kick loop after the release (1.684 V at tt with ripple on).
     - hides a fault
     - Each step has its own window, and the bench runs with ripple off and on.
     - Rows ``load_step_low``, ``load_step_high`` and ``load_step_release_low``. ``load_step_low`` is missed after three recorded attempts and stands in ``signoff/pending``.
   * - C5
     - ``bgr_loop`` set ``crossing`` to 0 before its ``meas``, so a loop that never crosses 0 dB printed 180 degrees of margin.
     - a check that passes without running
     - ``crossing`` starts at -1, and no margin is printed without a crossing.
     - ``bgr_loop``, and one run with the sweep cut to 1 kHz, which printed a ``dead:`` line.
   * - D1
     - A comparator clamp of ``fb`` against ``vref`` has about 5 mV of room for its trip point, so it either fires on the ripple or comes too late.
     - breaks ``load_step_high``, or ``psrr_1m`` and ``iq``
     - No trip point. The old proportional sink drive is gone too (E2, E4), and the stage has no trip or threshold path.
     - ``load_step`` at 1 us and 100 ns edges with ripple, ``ripple`` (row ``psrr_1m``, 25.7 dB at worst with the sink) and ``iq``.
   * - D2
     - A capacitive slope trigger cannot tell a release from the loop's own recoveries, and fires in every start-up.
     - breaks the release-low row and start-up
     - No slope trigger. The droop sense that followed it was removed with the other helpers (E1, E4).
     - ``load_step`` per window, ``startup_peak`` and ``brownout_peak``.
   * - D3
     - A tripped clamp fires at the end of a no-load start-up at ss_cold and cycles at about 1 us.
     - breaks ``startup_peak`` and regulation at 0 mA
     - The linear sink, and the soft start. While held, ``vfilt`` follows ``fb``, and on release it rises to ``vref`` through the 30 kHz filter.
     - ``startup`` at 0 mA at every ramp and corner, and ``load_step`` after the release at 0 mA.
   * - D4
     - At 100 ns edges a 1.89 V peak needs the surplus taken within 21 ns, out of reach for a level trip.
     - a row that can never pass
     - The 100 ns row is set at 1.98 V from a 50 ns response, and a stretch row prints the peak against 1.89 V.
     - Rows ``load_step_fast_high`` and ``load_step_fast_high_stretch``.
   * - D5
     - A 50 ns step on a 10 ms ramp costs 200,000 points, and with 10 samples 2 to 3.4 CPU hours.
     - breaks the CI time
     - The step follows the ramp and only the needed nodes are saved. The 10 ms ramp runs without samples in CI, the hold's threshold runs with 10 samples on a 1 ms ramp in ``hold``, and the full sweep with samples is ``make ramps``.
     - CI time in the README, and ``doc/ramps.md``.
   * - E1
     - A 0 to 5 mA step with a 1 us edge droops to 1.465 V at ff_hot, 1.572 V at tt and 1.655 V at ss_cold, and to 1.36 V with a 100 ns edge, because only about 10 uA act on the 19 pF gate in the first microsecond.
     - breaks a project row at every corner
     - One linear stage instead of the helpers. Cgv is cut from 17 to 0.5 pF and Cc from 20 to 10 pF, so the step needs about 1.1 pC of gate charge instead of 12, the tail is 8 uA so that the main loop adds its share, and a 1:150 copy of the pass current adds the same current to both fold nodes, which makes the current buffer fast at 5 mA. In ``make signoff`` at commit 839786b the 1 us rise falls to 1.783 to 1.800 V and the 100 ns rise to 1.706 to 1.753 V.
     - Row ``load_step_low`` at every corner, ripple off and on; the 100 ns rise as the stretch row ``load_step_fast_low_stretch``; ``loop`` at 0 to 5 mA (row ``ldo_pm``).
   * - E2
     - An input step of 3.15 to 3.6 V in 1 us at no load pulls the output to 1.673 V at tt (1.618 V with ripple), because the sink drive and the share path answer the lagging ``high`` node.
     - harms 1.8 V loads
     - The sink drive and the share path are gone. The only sink on ``vout`` has its gate on ``comp``, which its regulated cascode holds, and it is referenced to ``vss``. In ``make signoff`` at commit 839786b the output stays within 1.817 to 1.849 V through every input step.
     - ``line_step`` rows ``line_step_low`` and ``line_step_high`` at 0 and 5 mA, 1 us and 100 ns edges, ripple off and on, every corner.
   * - E3
     - The sink drive rectifies the 1 MHz ripple (7.1 to 13.1 uA of sink current on average at tt), and its pull current reaches half the share threshold.
     - erodes ``psrr_1m``, ``iq``
     - As E2. The sink stands at 2 to 6.5 uA over the corners (operating points of a development run at tt, ss_cold and ff_hot), and the 50 and 200 mV runs of ``ripple`` agree within 0.12 dB.
     - ``ripple`` (``rej_db`` against ``rej_db_50mv``) and ``iq``.
   * - E4
     - A release is a burst of 3 to 10 MHz pulses of the kick, sink and share paths, and one ff_hot peak moved by 35 mV with the stop time.
     - a row that passes by chance
     - The kick, the sink drive, the share path, the droop pull-down and the droop sense with its hold-off are removed (``doc/failures.md``). The release is now one smooth overshoot, 1.882 to 1.890 V after a 1 us edge, with 2.2 to 7.7 mV of ringing (``make signoff`` at commit 839786b).
     - Rows ``load_step_high``, ``load_step_ring`` (peak-to-peak from 2 to 10 us after a 1 us release, at most 10 mV) and ``load_step_fast_high``.
   * - E5
     - An input at a mean of 2.68 to 2.75 V with the ripple on re-engages the hold on every trough, and the output stays at 0 V.
     - harms 1.8 V loads
     - Open. A hold with 0.3 V of hysteresis was built again and engaged at 1.90 to 2.16 V and released at 2.26 to 2.46 V without chatter, but at 5 mA below about 2.6 V the gate must go under ``comp``, where the cascode that pulls it down stops working, and the brown-out peaks reached 1.93 to 2.06 V (``doc/failures.md``). The landed hold stays at about 2.7 V.
     - ``brownout`` slow dips to means of 2.4 to 3.0 V with ripple, rows ``brownout_ripple_peak``, ``brownout_ripple_recover`` and ``brownout_ripple_hold``; the hold's hysteresis is in ``signoff/pending``.
   * - E6
     - Three boost loads of W = 4, L = 0.5 carry 14 to 36 uA each, set by roll-off, and the input current at no load spreads from 95 to 212 uA.
     - erodes ``iq``
     - The fold_m boost takes its load from a short diode on one unit, by ratio, and the fold sinks and the output sink were trimmed. The comp boost keeps its two short loads set by roll-off (27 to 71 uA), since every ratio-set version made the loop at ss_cold and 5 mA unstable (``doc/failures.md``). In ``make signoff`` at commit 839786b the no-load input current is 81.9, 119.2 and 178.4 uA at ss_cold, tt and ff_hot.
     - Row ``iq_corners`` (at most 180 uA at every corner) and the stretch row ``iq_stretch``; the roll-off loads stand in ``signoff/pending`` (``comp_boost_ratio``).
   * - E7
     - The rejection sits on a floor of 24.5 to 27 dB from 60 kHz to 3 MHz, 23.2 dB at ff, 105 C, 3.15 V.
     - margin
     - 0.45 pF of Cff from ``vin`` into ``comp``. In ``make signoff`` at commit 839786b it gives 39.9 to 41.9 dB at the three corners, with no deep null; 1 pF overcancels on this stage (25 dB in a development run).
     - Row ``psrr_1m_design`` (at least 35 dB at every corner); the model's ``share`` lines show Cff's part.
   * - E8
     - The stabilizer's start-up fires once on the ramp's edge, and on a 100 ms ramp at ff_hot the core starts from leakage.
     - breaks start-up where leakage is small
     - A leg that senses the core current and injects whenever it is low, fully off when the core runs. The drawn core carries it.
     - Row ``stab_startup_slow`` (100 ms ramp, every corner) with the printed ``start_peak_v`` and ``vin_on_v``, ``stab_startup``, the planted fault ``stab_startup_open``, and the core's own sign-off.
   * - E9
     - The model's 1 MHz figure is the circuit's own AC result (25.659 against an AC run's 25.665 dB), and no named element carries the answer.
     - a check that tests little
     - The model is built from named elements read off block runs by port, each frequency dependence a fitted pole or zero, and the rejection and the loop gain are node equations in those names. The stitched admittances are printed as a cross-check.
     - The ``model`` bench, rows ``model_agree``, ``model_psrr_1m`` and ``model_pm`` at every corner.
   * - E10
     - Nothing checks the drawn matching, and a layout without interdigitation passed every test.
     - a check that cannot fail
     - Not built yet. It belongs with the layout of the whole regulator.
     - In ``signoff/pending`` (``layout_matching``).
   * - E11
     - The bandgap OTA's load stack is drawn with its two drain-side devices together and without end dummies.
     - erodes ``vout_low``, ``vout_high``
     - Not built yet, as E10.
     - In ``signoff/pending`` (``layout_matching``).
   * - E12
     - ``load_regulation`` is 45 uV between two transient averages, at the simulator's resolution.
     - a figure that is noise
     - The figure is the closed loop's output impedance at 10 Hz, integrated over 0, 1, 2.5 and 5 mA, from transient-op operating points.
     - Row ``load_regulation`` (``regulation`` bench).
   * - E13
     - No test checks the model's rejection or Tian's loop gain against a known network, and one test only restates a sign change.
     - a check that cannot fail
     - Known-network tests in both signs: a transconductor loaded on both sides of the probe, a loop through gm1 alone, and a pass device with Cg, Cc and a current buffer of gain +1 or -1 fed from ``vin``. The restating test is gone.
     - ``tests/test_model.py``.
   * - F1
     - The amplifier needs 2.56 to 2.74 V of input, so a hold with 0.3 V of hysteresis below a 2.75 V release leaves a band where the gate goes to a starved amplifier.
     - harms 1.8 V loads
     - The amplifier compares the divider's lower joint with VREF/2, so it needs 1.72 to 1.88 V. The hold that uses the room is open with E5.
     - ``hold`` (rows ``hold_release`` and ``hold_margin``, whose margin grew by the lowered need), ``brownout`` with ripple.
   * - F2
     - At the hot crossings the unit current is 1.22 to 1.28 times its tt value, so a 150 uA design at tt draws 182 to 189 uA there.
     - breaks the every-corner current row
     - The no-load budget is held at the hot corner: the fold_m boost is set by ratio, the hold's enable stage is an inverter with no standing current, and the fold and output sinks were trimmed. The comp boost still follows roll-off, as E6, and its loads were narrowed from W = 4 to 3.75 um to pay for the modes' current at ff_hot. The enable shifter draws an eighth of a pbias unit while running and nothing in standby, a trim bit held low draws nothing, and pgood's comparator runs on a quarter unit.
     - Row ``iq_corners`` at every corner, with ``en`` high, ``pgood`` loaded and the trim at its default code.
   * - F3
     - A sink driven linearly at a gain near 33 stands at 67 to 100 uA, and ``loop`` leaves the sink's path closed.
     - breaks ``iq``, erodes ``ldo_pm``; a check that cannot fail
     - The sink is not driven at a gain: its gate is ``comp``, which the regulated cascode holds, so it stands at 2 to 6.5 uA and adds about 0.3 pF of apparent capacitance at ``vout`` (Cc times its gm over gm_c). Its local loop (``vout``, Cc, ``comp``, the sink) has a gain near 1e-3 by the element values, but ``loop`` still breaks only at ``gate``, so the sink's path is not probed.
     - ``loop`` at ``gate``; the sink path's own probe is in ``signoff/pending`` (``sink_probe``).
   * - F4
     - A trim of VREF through Ra/Rb leaves 0.26 times the correction at 105 C, and half of a +-4% range is never used.
     - breaks the trimmed 1% target
     - A 32-way tap selector on ``fb`` after the core. A string of 31 equal units across a 2.5 kOhm segment of the divider gives taps from -6.3% to +1.6% around the untrimmed output, 0.25 to 0.27% a step, and code 00000 selects tap 6 at vout/3. The switches carry no DC current, and crossed NOR drivers change taps break-before-make.
     - Rows ``trim_low``, ``trim_high``, ``trim_step``, ``trim_range_low`` and ``trim_range_high`` of the ``trim`` bench, and the planted fault ``trim_switch_off``. Row ``trim_low`` is missed (1.776 V at 3 sigma at tt) and stands in ``signoff/pending``.
   * - F5
     - A power-good comparator built like the amplifier dies near 2.7 V, and a ``vout``-powered output can go high from a dead comparator.
     - ``pgood`` high on a failed rail
     - ``wakrel_pgood`` compares ``fb`` with a tap at 0.93 of ``vhalf`` on the amplifier's own string, so it works down to about 2 V of input. Its trip side's current is copied into the ``vout`` domain only while ``enabled`` and ``ready`` are high, against a bias-free default that holds ``pgood`` low, and a 28 to 38 us rising-edge delay covers the soft start. ``held`` and a collapse detector fed from a stored copy of ``vout`` pull ``pgood`` down from the input side when ``vout`` empties faster than its own stages can act (a dip at 5 mA).
     - Rows ``brownout_pgood_out``, ``brownout_pgood_wait`` and ``brownout_pgood_end`` (dips to 0.5 to 2.5 V, 1 and 50 us edges, 0 and 5 mA) and their ripple rows, ``startup_pgood_wait`` and ``startup_pgood_end`` (10 us to 10 ms ramps), ``pgood_fall``, ``pgood_rise``, ``pgood_hysteresis`` and ``pgood_fall_delay`` (10 samples), and ``load_step_pgood``, every corner.
   * - F5 (open)
     - Slow ramps show almost no hysteresis, and a cold no-load dip to 0.5 V leaves ``pgood`` up about 10 us.
     - ``pgood`` high on a failed rail
     - None yet.
     - Not covered: the bench ramp and MIM load hide both (``signoff/pending``).
