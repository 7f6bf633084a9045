Design review
=============

The plan of Wakrel was reviewed before design work by reviewers who took no part in it, and a second
review of the plan followed. Rows R1 to R12 come from the first review and S1 and S2 from the second.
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
     - Rejection comes from the inner loop through Cc with a strong buffer, and the model carries gm_c.
     - ``ripple`` (row ``psrr_1m``); the model's agreement is not built yet and is pending.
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
     - ``ripple`` (row ``psrr_1m``).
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
     - ``bgr_loop`` breaks the loop at those ports; on the extracted core it is pending with the layout.
   * - R9
     - A 5 to 0 mA load release cuts the cascode off, and only the load pulls the gate up, so ``vout``
       climbs to the input within 0.15 us and takes about 40 us to come back.
     - harms 1.8 V loads
     - A class-AB pull-up mirrored from ``comp``, and a kick with no standing current that lifts
       ``gate`` when the buffer's boost node collapses.
     - ``load_step``, the project's own rows ``load_step_low`` and ``load_step_high``. The release peak
       is 1.872 V at tt and 1.892 V at ss_cold, 2 mV over the row, which stands in ``signoff/pending``.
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
     - A start-up hold keeps ``gate`` at ``vin`` until the amplifier's PMOS line and the filtered
       reference are up.
     - ``startup`` prints ``vout_peak_v``, the project's own row ``startup_peak``.
