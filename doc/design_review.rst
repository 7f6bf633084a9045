Design review
=============

The plan of Wakrel was reviewed before design work by reviewers who took no part in it, and a second
review of the plan followed. Rows R1 to R12 come from the first review and S1 and S2 from the second.
Rows C1 to C5 come from the review of the first cut in large signal, and D1 to D5 from the review of
the plan change that answered it.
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
     - A class-AB pull-up mirrored from ``comp``, a kick with no standing current that lifts
       ``gate`` when the buffer's boost node collapses, and the output sink of row C3.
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
     - A push-pull output. An ``nfet_g5v0d10v5`` sink on ``vout`` (W = 800 um) follows the fall of ``boost_c`` through a 0.13 pF MIM, stands at 5 to 12 uA, and a class-B share path lifts ``gate`` with the sink's current.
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
     - No trip point. The sink is driven in proportion from the amplifier's own gate-drive path.
     - ``load_step`` at 1 us and 100 ns edges with ripple, ``ripple`` (row ``psrr_1m``, 25.7 dB at worst with the sink) and ``iq``.
   * - D2
     - A capacitive slope trigger cannot tell a release from the loop's own recoveries, and fires in every start-up.
     - breaks the release-low row and start-up
     - No slope trigger. The droop sense on ``fb`` adds to the pull of ``comp`` in proportion past a 0.5 uA dead band, and is held off for about 1.7 us after each kick.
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
