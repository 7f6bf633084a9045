# Wakrel

Wakrel is a 1.8 V linear regulator IP for the analog rail of an optical-link receiver, built on SKY130
with the 5 V devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`), `pnp_05v5`, `res_high_po` and `cap_mim_m3_1`.
It runs from a 3.15 to 3.6 V input that it shares with switching SerDes logic, and its headline figure
is the rejection of a 1 MHz, 200 mV peak-to-peak ripple on that input. Every block takes its bias from
a ripple stabilizer, a self-biased wide-swing cascode current reference, instead of from mirrors tied
to the input, so that ripple does not ride in on the bias currents.

```
 vin ──┬──────────────┬───────────────┬──────────────────┐
       │              │               │                  │
  ┌────┴─────┐   ┌────┴────┐     ┌────┴─────┐      ┌─────┴──────┐
  │  ripple  │   │ bandgap │vref │  error   │ gate │   pass     │
  │stabilizer├──►│  core   ├────►│amplifier ├─────►│ Mpass, Cgv ├──► vout
  │          │   │         │     │          │ comp │ Cc         │   500 pF
  └────┬─────┘   └────┬────┘  ┌─►│          │◄─────┤ Rtop, Rbot │   0 to 5 mA
       │ nbias, ncas  │       │  │          │  fb  │            │
       └──────────────┼───────┘  │          │◄─────┤            │
 vss ─────────────────┴──────────┴──────────┴──────┴────────────┘
```

## Blocks

| Cell | Ports | File |
|---|---|---|
| `wakrel_stab` | `vin vss nbias ncas` | `blocks/wakrel_stab.spice` |
| `wakrel_bgr` | `vin vss nbias ncas vref ota shunt ready` | `blocks/wakrel_bgr.spice` |
| `wakrel_core` | `vin vss vref nbias ncas ota shunt ready` | `blocks/wakrel_core.spice` |
| `wakrel_ea` | `vin vss nbias ncas vref ready fb gate comp pull` | `blocks/wakrel_ea.spice` |
| `wakrel_hold` | `vin vss nbias ncas pbias vref ready enabled held` | `blocks/wakrel_hold.spice` |
| `wakrel_pass` | `vin vss gate vout fb comp pull` | `blocks/wakrel_pass.spice` |
| `wakrel_unit_sink` | `drain nbias ncas vss` | `blocks/wakrel_unit.spice` |
| `wakrel_ldo` | `vin vout vss` | `blocks/wakrel_ldo.spice` |

## Results

Every bench instantiates `wakrel_core`, and since the core is drawn, sign-off simulates its netlist
extracted by Magic (capacitance only) in each of them. The rows of the core's own benches (`stab_line`,
`stab_start`, `bgr_tc`, `bgr_start`, `bgr_loop`) therefore come wholly from the extracted core, and
the Netlist column says so. The regulator's rows run the extracted core with the error amplifier
and the pass stage from their schematics, which are not drawn and keep their estimated wire loads.
Both columns of figures come from `signoff run signoff/wakrel.toml` on the drawn core, in the
clean-clone CI run that the datasheet records. The typical column is its tt items, and the worst column is the worst over tt,
ss_cold (ss, 3.15 V, -40 C) and ff_hot (ff, 3.6 V, 105 C), with the mismatch samples that each row
names.

| Row | Bench and figure | Netlist | Limit | Typical | Worst over corners | Status |
|---|---|---|---|---|---|---|
| regulate_tt, regulate | `startup.vout_v` | extracted core, schematic amplifier | 1.71 to 1.89 V | 1.839 V | 1.832 to 1.839 V | met |
| settle | `startup.settle_us` | extracted core, schematic amplifier | at most 50 us | 31.0 to 31.9 us | 43.9 us (ss_cold, 5 mA) | met |
| startup_peak (own) | `startup.vout_peak_v`, 10 us to 10 ms ramps, 0 and 5 mA | extracted core, schematic amplifier | at most 1.89 V | 1.840 V | 1.840 V (tt, 5 mA, 1 ms) | met |
| brownout_peak (own) | `brownout.vout_peak_v`, dips to 0.5 to 2.5 V, 1 and 50 us edges | extracted core, schematic amplifier | at most 1.89 V | 1.840 V | 1.840 V (tt) | met |
| brownout_recover (own) | `brownout.vout_end_v`, 80 us after the dip | extracted core, schematic amplifier | 1.71 to 1.89 V | 1.839 V | 1.832 to 1.839 V | met |
| hold_release (own) | `hold.release_v`, 10 samples | extracted core, schematic amplifier | at most 2.95 V | 2.707 to 2.764 V | 2.788 V (ss_cold) | met |
| hold_margin (own) | `hold.margin_v`, 10 samples | extracted core, schematic amplifier | at least 0 V | 0.064 V | 0.049 V (ss_cold) | met |
| stab_line | `stab_line.i_change_pct` | extracted core | at most 1% | 0.129% | 0.187% (ss_cold) | met |
| stab_startup | `stab_start.i_ua`, 10 samples, both ramps | extracted core | at least 0.5 uA | 1.79 uA | 1.14 uA (ss_cold) | met |
| vref_tc | `bgr_tc.tc_ppm` | extracted core | at most 60 ppm/C (stretch 30) | 26.9 ppm/C | tt only | met, stretch met |
| bgr_startup | `bgr_start.vref_v`, 10 samples, both ramps | extracted core | 1.1 to 1.3 V | 1.215 to 1.232 V | 1.210 to 1.232 V | met |
| bgr_pm | `bgr_loop.pm_deg` | extracted core | at least 45 deg | 74.0 deg | 71.7 deg (ff_hot) | met |
| vout_low | `ldo_dc.vout_min_v`, 3 sigma of 20 samples | extracted core, schematic amplifier | at least 1.71 V | 1.800 V | 1.800 V (ff_hot, 105 C) | met |
| vout_high | `ldo_dc.vout_max_v`, 3 sigma of 20 samples | extracted core, schematic amplifier | at most 1.89 V | 1.871 V | 1.874 V (ss_cold, 27 C) | met |
| psrr_1m | `ripple.rej_db` | extracted core, schematic amplifier | at least 20 dB (stretch 30) | 25.8 dB | 25.3 dB (ff_hot) | met, stretch missed |
| psrr_dc | `line.rej_dc_db` | extracted core, schematic amplifier | at least 46 dB | 74.9 dB | 66.9 dB (ss_cold) | met |
| ldo_pm | `loop.pm_deg` at 0, 0.1, 1 and 5 mA | extracted core, schematic amplifier | at least 45 deg | 72.8 deg | 69.6 deg (ss_cold, 5 mA) | met |
| iq | `iq.iq_ua` | extracted core, schematic amplifier | at most 180 uA | 139.9 uA | tt only | met |
| load_step_low (own) | `load_step.rise_min_v`, 1 us edge, ripple off and on | extracted core, schematic amplifier | at least 1.71 V | 1.578 V | 1.477 V (ff_hot) | missed after three attempts, pending |
| load_step_high (own) | `load_step.release_max_v`, 1 us edge, ripple off and on | extracted core, schematic amplifier | at most 1.89 V | 1.862 V | 1.872 V (ff_hot) | met |
| load_step_release_low (own) | `load_step.release_min_v`, 1 us edge, ripple off and on | extracted core, schematic amplifier | at least 1.71 V | 1.769 V | 1.742 V (ss_cold) | met |
| load_step_fast_high (own) | `load_step.release_max_v`, 100 ns edge, ripple off and on | extracted core, schematic amplifier | at most 1.98 V (stretch 1.89) | 1.879 V | 1.883 V (ff_hot) | met, stretch met |
| load_regulation (own) | `regulation.load_mv_per_ma`, 0 to 5 mA at 3.3 V | extracted core, schematic amplifier | at most 0.72 mV/mA | 0.009 mV/mA | 0.158 mV/mA (ff_hot) | met |
| dropout_vin (own) | `regulation.vin_min_v`, 5 mA, input falling | extracted core, schematic amplifier | at most 3.05 V | 2.701 V | 2.723 V (ss_cold) | met |
| model_agree | `model.rej_err_db`, model against the transistors' transient at 1 MHz, 5 mA | model and extracted core, schematic amplifier | at most 3 dB | 0.150 dB | 0.167 dB (ff_hot) | met |
| model_psrr_1m (own) | `model.model_rej_1m_db`, 5 mA | model | at least 20 dB | 25.66 dB | 25.12 dB (ff_hot) | met |
| model_pm (own) | `model.model_pm_min_deg`, worst of 0 and 5 mA | model | at least 45 deg | 72.87 deg | 69.80 deg (ss_cold) | met |
| wakrel_core stab_line | `stab_line.i_change_pct`, in `signoff/wakrel_core.toml` | extracted core | at most 1% | 0.129% | 0.187% (ss_cold) | met |

Rows marked (own) are the project's, in `signoff/wakrel.toml`. The others are the specification's,
in `signoff/wakrel.limits.toml`. The 50 mV ripple gives the same rejection as the 200 mV one at tt
(`ripple.rej_db_50mv`), so the regulator is linear at that level.

Against the last sign-off on the schematic, extraction moved the stabilizer's line figure from
0.090% to 0.187% at ss_cold, the bandgap's margin from 73.9 to 71.7 degrees at ff_hot, the 1 MHz
rejection from 25.7 to 25.3 dB at ff_hot, and settling from 42.4 to 43.9 us at ss_cold. The drift
stayed at 26.9 ppm/C.

The datasheet, [`doc/datasheet.md`](doc/datasheet.md), gives every row with its minimum, typical
and maximum over the corners and names the source of each figure. It adds dropout, line regulation,
output noise and the core's area, and shows the main curves. `scripts/datasheet.py` writes it, and
`scripts/plots.py` its plots, from the last `make signoff` and `make sweep` runs (`make datasheet`).
The committed datasheet was written from the sign-off folder of the last clean-clone CI run
(`build/signoff` of that clone) and from `make sweep`.

## Model

The model (`model/`) predicts the regulator's small-signal behaviour from simulations of its blocks
alone, and the `model` bench (a command bench in `signoff/wakrel.toml`) runs it at every corner. It
works in four steps.

1. The whole regulator's operating point at 0 and 5 mA, from a settled transient op, gives every node
   that the blocks share (`gate`, `comp`, `fb`, `pull`, `vref`, `nbias`, `ncas`, `ready`).
2. The error amplifier alone, and the pass stage alone with its 500 pF load, are each held at that
   point by a source on every port, and an AC sweep from 10 Hz to 100 MHz at each port in turn gives
   their port admittances. The core alone gives the ripple of `vref`, `nbias`, `ncas` and `ready` per
   volt of input.
3. `model/ldo.py` reads named elements off those admittances: the pass device's gm and gds and its
   capacitances to `vin` (Cgs with Cgv), `vout` (Cgd) and ground, Cc, the divider, the output sink and
   the load from the pass stage, and gm1, the `vref` low-pass, the gate's output admittance, the
   current buffer's input admittance gm_c at `comp` and its current gain into `gate` from the
   amplifier. The amplifier's entries keep their frequency dependence, since the folded cascode and the
   regulated cascode at `comp` have poles near 1 MHz. The node equations at `gate`, `comp`, `vout`,
   `fb` and `pull` then give the rejection from 10 Hz to 100 MHz, and the loop gain by Tian's method
   at the gate, as the `loop` bench takes it.
4. The bench runs the `ripple` bench's own deck (50 and 200 mV pp at 1 MHz, 5 mA) on the transistors,
   since benches share no results, measures the 200 mV run with `scripts/sinefit.py`, and prints
   `rej_err_db`, the difference, for row `model_agree`.

In the clean-clone CI run the model gave 25.66, 26.59 and 25.12 dB at 1 MHz at tt, ss_cold and ff_hot
against the transistors' 25.81, 26.74 and 25.28 dB, and a phase margin of 72.9 degrees at tt and
5 mA against the `loop` bench's 72.8 degrees, both with their crossover at 4.6 MHz. The bench also
prints the model's gain margin (python-control's margins of the swept loop gain), which in a
development run at tt and 5 mA was 14.3 dB, as the `loop` bench's.

The same bench estimates the untrimmed output error. The drift is the box range of VREF from 16
ramped runs of the core between -40 and 105 C. The mismatch takes the kit's own coefficients (the
Vth coefficients of the 5 V MOSFETs, the sheet coefficient of `res_high_po`, the IS coefficient of
the PNP) and the drawn sizes from the block files, and sums, as 3 sigma at the output, the bandgap
OTA's offset (pair and load, the load referred by gm from single-device runs) times 1 + Ra/Rb, the
Ra/Rb ratio, the match of the two Ra branches and of the PNPs, the amplifier's pair, fold sinks,
PMOS mirror and class-AB copy (each referred by gm from the amplifier's operating point), and the
divider. It predicts 1.80 to 1.87 V with 1.6 to 1.7% of 3-sigma mismatch, against the 1.800 to
1.874 V of the `ldo_dc` bench's 20 mismatch samples.

The noise estimate comes from `.noise`, since ngspice's devices are silent in transient. The core's
noise at `vref` and the amplifier's input-referred noise (gate held through a noiseless 1 kOhm, `comp`
left free) pass through the model's gains from `vref` and from the amplifier's input to `vout`, with
the divider's thermal noise. The bench also runs `.noise` on the whole regulator with its named
input source at `ac 1`, as the kit notes advise. From 10 Hz to 100 kHz at 5 mA the model gave 234 uV
rms at tt against 247 uV from the regulator's own `.noise`. The reference sets most of it. The kit
gives a fully-on `nfet_g5v0d10v5` a negative thermal noise, and every such device in the start-up
logic is listed in the bench's log.

`make sweep` runs the model bench at the three corners with `sweep=1`, which adds 0.1 and 1 mA and
the noise at every load, and the datasheet's curves come from that run.

A planted circuit fault moves a figure of the model. `tests/faults/cc_fifth.patch` draws Cc at a
fifth of its value (4 pF), and the project's row `model_psrr_1m` on the model's 1 MHz rejection must
then fail. In a development run at tt the model gave 18.1 dB, and the transistors 18.2 dB.

## Drawn core

![The drawn wakrel_core](doc/wakrel_core_layout.png)

`layout/core.py` draws `wakrel_core` with gdstk into `build/gds/wakrel_core.gds` (`make layout`), and
`signoff run signoff/wakrel_core.toml` checks it alone: Magic and KLayout DRC, netgen LVS (259
devices and 8 ports after parallel devices are merged), extraction, and the stabilizer's line row at
the three corners. In the clean-clone CI run it ended in SIGNOFF PASS, with an area of 66,455 um2
(215 by 309 um) and 4.33 pF of extracted wiring capacitance.

The devices stand in rows, each with all its pins at its top edge. A metal2 channel above each row
joins the pins of a net on one track, and nets that reach more than one row, or leave the core,
join on metal3 trunks at the right, where the ports are labelled. Every MOSFET has tap columns at
both sides, and PMOS rows have one well for each body net. The nine PNPs are the kit's fixed
3.4 um cell, read from the PDK at build time, in a 3 x 3 array with Q1 in the middle, inside a
grounded tap ring. Ra, Ra and Rb are 82 interdigitated strips of W = 1 um, L = 20.5 um
(`AB` nineteen times, `RR AB RR`, `BA` nineteen times) between two dummies at each end, so both
branches share one centroid. The stabilizer's resistors and the bandgap's zero resistor are 65
strips of L = 22 um in one array of the same kind. The OTA input pair is ABBA, its load ABBA, both in
one guard ring, and the stabilizer's mirror pairs are interdigitated (the PMOS pair as W = 5 um
halves, ABBA; the NMOS unit in the middle of its eight K-side units). The delay MIMs of the bandgap's
start-up sit beside its logic, which keeps their nodes short.

The drawing is not compact. The channels and trunks take about half the area, and the area is that
of a first drawn core, not a target.

## Sign-off

`signoff run signoff/wakrel.toml` ends in SIGNOFF OPEN and `signoff run signoff/wakrel_core.toml` in
SIGNOFF PASS. Every row that is not met stands in `signoff/pending` with its figure and reason, and
CI prints that list. Only SIGNOFF PASS is signed off. Four planted faults come with the parts that
they test.
`tests/faults/stab_startup_open.patch` cuts the stabilizer's start-up injector in the schematic and
in the drawn core, and sign-off checks that row `regulate_tt` then fails.
`tests/faults/hold_replica_ground.patch` puts the gate of the hold's headroom replica on `vss`, so
the hold lets go at about 1.7 V, and row `hold_margin` must then fail.
`tests/faults/pnp_missing_via.patch` leaves out the via between one outer PNP's emitter and the
metal3 that joins the outer eight, and the core's LVS must then fail.
`tests/faults/cc_fifth.patch` draws Cc at a fifth of its value, and row `model_psrr_1m` must then
fail.

What is still open:

- Row `load_step_low`. A 0 to 5 mA step in 1 us needs the gate to fall about 0.65 V, and Cc carries
  that charge, so the output droops to 1.48 V at ff_hot. Three attempts are recorded in
  `signoff/pending` and `doc/failures.md`. Every other part of the specification is built, so the row
  stays printed as unmet with its best figure.
- The output noise is about 250 uV rms from 10 Hz to 100 kHz, most of it the reference's. No row
  limits it, and nothing was done to lower it.
- The output sink's release is a burst of 3 to 10 MHz pulses of the sink and its share path rather
  than a smooth response. The release rows hold with 15 to 30 mV to spare, but the peak moves by tens
  of millivolts with small changes of the circuit or of the simulator's steps.
- The sink and its extra boost current raise the no-load input current to 140 uA at tt (the
  specification's limit is 180 uA and the design budget 150 uA) and to 211 uA at ff_hot, where no row
  applies. That ff_hot figure comes from `signoff sim signoff/wakrel.toml iq --corner ff_hot` on the
  schematic, before the core was drawn.
- The `loop` bench's operating point comes from ngspice's transient op, run for 200 us, because the
  start-up latches have no unique DC solution. Sign-off notes this on every `loop` run. The margins
  agree with the first cut's, which converged by Newton's method.
- The core is extracted with capacitance only, as the kit notes advise, so wire resistance is not
  in any figure.

The corner crossings (`make crossings`, `doc/crossings.md`) and the start-up sweep with mismatch
(`make ramps`, `doc/ramps.md`) run outside CI, and their results are recorded with the command that
made them, failures too. Both were last run on the drawn core. At the crossings every row held but
`load_step_low` (1.517 V at ff, 105 C, 3.15 V) and the stretch goal of the 100 ns release (1.890 V at
ss, 105 C, 3.15 V), and over the sweep the highest output was 1.857 V (ss_cold, 5 mA, 1 ms ramp, one
of the 10 samples). The crossings now include the `regulation` and `model` benches, and there the
model stayed within 0.43 dB of the transistors (ff, -40 C, 3.6 V) and the dropout input reached
2.81 V (ff, 3.15 V, 27 C, high resistance and capacitance).

## How it works

The stabilizer is a PMOS low-voltage cascode mirror over an NMOS beta multiplier, after the ripple
stabilizer of "RFID Regulator Design Insensitive to Supply Voltage Ripple and Temperature Variation"
(Section III-A). Its cascodes hold the unit current within 0.1% from 3.05 to 3.6 V, and it hands two
NMOS lines, `nbias` and `ncas`, to every other block. A unit sink is an `nfet_g5v0d10v5` of W = 5 um,
L = 4 um on `nbias` under a W = 5 um, L = 1 um cascode on `ncas`, and it carries 2 uA at tt. Blocks make
their PMOS lines from local diodes fed by such sinks, decoupled to `vin`, so a PMOS gate moves with
the input and its current does not.

The bandgap core is closed-loop. A 1:8 `pnp_05v5` pair (nine separate devices) with Ra in each branch
and Rb under the eight-unit side gives VREF = (1 + Ra/Rb) dVBE + VEB. A PMOS source feeds the top
node, and a PMOS-input five-transistor OTA drives an NMOS shunt on that node until the two branch
nodes agree. The OTA output and the shunt gate are separate ports (`ota`, `shunt`), joined in
`wakrel_ldo`, so that `bgr_loop` can break the loop there.

Until the OTA can hold the top node, the shunt is preset. A transmission gate ties the shunt gate and
its compensation capacitor to `vref`, so the shunt is a diode and VREF waits at the shunt's VGS, about
1.1 V, instead of being driven far above its target by the top-node source. The preset lets go about
2 us after the start-up comparator has released, a replica of the OTA tail has headroom, a copy of
the OTA mirror carries current and the shunt carries about half its nominal current. The `ready`
output goes high about 3 us after that, while the OTA trims VREF up from the preset level, and falls
at once when the preset engages again. VREF therefore approaches its target from below. In the
sign-off's `bgr_start` runs on the drawn core (three corners, both ramps, 10 samples) its highest
value after `ready` was 1.210 to 1.240 V. In the whole regulator the amplifier's filter pulls on VREF when the hold lets
go, and in a development run of the start-up bench at ss_cold on a 10 us ramp VREF rang up to about
1.25 V for a few microseconds, which the filter keeps from the output.

The error amplifier is a PMOS-input folded cascode with `fb` as its non-inverting input. `vref`
reaches it through a `res_high_po` and MIM low-pass. Cc runs from `vout` into the low-impedance node
`comp` of the amplifier, so a rise of `vout` turns the pass device down through the inner loop. That
inner loop, not the main loop, sets the rejection at 1 MHz. The pass device is a long-channel
`pfet_g5v0d10v5` with its body on `vin`, and the divider of gain 1.5 draws the 20 uA minimum load.

A start-up hold (`wakrel_hold`) keeps `gate` at `vin` until two conditions hold together. A replica
of the amplifier's tail and one input device, with its gate on `vref` and four times the real
pair's current density, must have headroom, which happens at 2.70 to 2.77 V of input, 0.04 to 0.10 V
above the point where the real tail saturates and about 0.3 V below the 3.05 V ripple trough. The
bandgap's `ready` must be high. The hold then latches until the replica loses headroom, so a
brown-out below about 2.7 V engages it again. While held, `vfilt` follows `fb` and the filter is
cut off from `vref`. On release the amplifier starts balanced at the present output and its
reference climbs to VREF through the 30 kHz filter. In development runs of the start-up bench at
ss_cold this soft start took about 25 us of the 42 us settling time that sign-off measures there.

The output is push-pull. On a fast release the Cc current outruns the current buffer and `boost_c`
falls by a volt or more. A 0.13 pF MIM carries that fall to a mirror that drives an 800 um
`nfet_g5v0d10v5` sink on `vout`, which stands at 5 to 12 uA in regulation. A class-B copy of the
sink's drive lifts `gate` eleven times as hard, so the pass device turns off while the sink takes the
surplus. A 100 ns release then peaks at 1.88 V instead of 2.8 V. On a load rise, a class-B sense of a
falling `fb` through 8 pF pulls `comp` down at twenty times its current past a 1 uA dead band, and it
is held off for about 2 us after each release kick so that it does not answer the kick's own
undershoot.

The reference settles at its least-drift level of about 1.226 V rather than at 1.200 V, so with the
divider gain of 1.5 the output sits near 1.84 V at tt, inside the 1.71 to 1.89 V window. Wakrel has no
trim.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It is needed to run the benches and the checks, and only its last line SIGNOFF PASS means signed off. |
| ngspice | Every bench |
| Magic, netgen, KLayout | DRC, LVS and extraction of the drawn core, run by `signoff` |
| KLayout's Python module (`$PYTHON_EXE`) | The PNG of the drawn core (`make layout-png`) |
| Python 3 with numpy, scipy, control, gdstk, matplotlib, pytest | The model, the layout script, the sine fit, the gm/ID tables, the plots, the tests |

## Commands

Two commands do all the set-up on a fresh machine. The first runs the regulator's main benches at the
typical corner and prints their rows as a table, the second runs the tests.

```
make table
make test
```

`make layout` draws the core into `build/gds/wakrel_core.gds`, and `make layout-png` renders it to
`doc/wakrel_core_layout.png`. `make signoff` draws the core and runs the whole sign-off
(`signoff run signoff/wakrel.toml`, then `signoff/wakrel_core.toml`), and `.ci/run` does what CI
does. `make gmid` rewrites `doc/gmid_tables.md` from the gm/ID sweeps of the kit devices. Two longer
runs stay outside CI and write their results, failures too, with `scripts/run_report.py`.
`make crossings` runs each block's shortest bench at six corner crossings
(`crossings/wakrel_crossings.toml`, into `doc/crossings.md`), and `make ramps` runs the start-up
bench over every ramp and load with 10 mismatch samples at the three corners
(`crossings/wakrel_ramps.toml`, into `doc/ramps.md`). `JOBS` sets their cores (default 4).
`make sweep` runs the model bench at every corner and load into `build/sweep`, and `make datasheet`
then writes `doc/datasheet.md` and its plots from that run and the last `make signoff`.

## Tests and CI

`make test` runs the tests of the project's own measurement code under pytest. The ripple sine fit
(`scripts/sinefit.py`) is tested on a known sine, a swapped sign, unequal amplitudes in both orders,
dead-state waveforms (a flat output, an output stuck at the input, an output swinging out of its window, a missing ripple) and truncated,
garbled or missing files, which must fail. Its inputs are in `tests/cases/`, written by
`tests/cases/make_cases.py`. The layout script's tests check its cut placement (a row with no
room must fail), that a resistor strip's marker is exactly the schematic's length (the length that
extraction reads), the pin order of a MOSFET, and that the drawn core is one flat cell with every
port labelled on metal3.
The model's tests (`tests/test_model.py`, `tests/test_model_error.py`) check its readers of ngspice's
output (known values, and empty, cut-short, garbled, non-finite and missing inputs, which must fail),
the log-frequency interpolation, the phase margin on a two-pole loop with a known answer (a factor of
2 in gain moves it out of tolerance), the node equations on a divider and an RC low-pass, the read-back
of a synthetic pass stage's elements, the kit's mismatch coefficients, the error budget against hand
calculations, the noise integral on a flat density, and the flagging of negative `.noise` entries.
Their inputs are in `tests/cases/` (`make_model_cases.py`) or made in the test.

`.ci/run` installs what it uses (`make` and `patch` from Debian, the Python packages of
`requirements.txt` from PyPI), runs `make test`, draws the core, prints `signoff/pending`, and then runs
`signoff run` on every configuration in `signoff/`. In a fresh clone with an empty HOME on this
8-core machine it took 648 s, of which the regulator's rows took 466 s and its four planted faults
165 s. The datasheet's figures come from that run, with the curves of `make sweep`.
An earlier clean-clone run of 634 s, before the model, used about 74 CPU minutes, and the model
bench adds about a minute of one core at each corner. Every bench simulates the extracted core with
its 1,290 wiring capacitors. On a 2-core machine we expect about 40 minutes, an estimate from that
CPU time that was not run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | One subcircuit a file |
| `layout/` | The gdstk script of the drawn core and its device drawing functions |
| `scripts/layout_png.py` | Renders the drawn core to a PNG |
| `benches/` | One ngspice deck a bench, and `load.spice` with the regulator load and the stabilizer probe |
| `gmid/`, `scripts/gmid.py` | gm/ID sweeps of the 5 V devices and the script that prints their tables |
| `scripts/sinefit.py` | The `ripple` bench's sine fit |
| `model/` | The model and its command bench |
| `scripts/plots.py`, `scripts/datasheet.py` | The datasheet's plots and tables |
| `signoff/` | The sign-off configurations of the regulator and of the drawn core, the locked limits and `pending` |
| `crossings/` | The configurations of the runs outside CI: the corner crossings and the start-up sweep |
| `scripts/run_report.py` | Writes such a run's table and figures as a document |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | The datasheet and its plots, the review table, the design failures, the gm/ID tables and the records of the runs outside CI |
