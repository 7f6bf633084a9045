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
  │          │   │         │     │          │ comp │ Cc, Cff    │   500 pF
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
| `wakrel_ea` | `vin vss nbias ncas vref ready fb gate comp sense copy_top en vcore vout pgood trim0`..`trim4 sel0`..`sel4 seln0`..`seln4` | `blocks/wakrel_ea.spice` |
| `wakrel_enable` | `vin vss en pbias vcore sleep awake` | `blocks/wakrel_enable.spice` |
| `wakrel_hold` | `vin vss nbias ncas pbias vref ready awake enabled held` | `blocks/wakrel_hold.spice` |
| `wakrel_pgood` | `vin vss vout pbias fb trip enabled held ready sleep pgood` | `blocks/wakrel_pgood.spice` |
| `wakrel_trim_shift` | `vin vss pbias sleep trim0`..`trim4 sel0`..`sel4 seln0`..`seln4` | `blocks/wakrel_trim_shift.spice` |
| `wakrel_pass` | `vin vss gate vout fb comp sense copy_top sel0`..`sel4 seln0`..`seln4` | `blocks/wakrel_pass.spice` |
| `wakrel_trim` | `tap0 tap31 fb sel0`..`sel4 seln0`..`seln4 vss` | `blocks/wakrel_trim.spice` |
| `wakrel_unit_sink` | `drain nbias ncas vss` | `blocks/wakrel_unit.spice` |
| `wakrel_ldo` | `vin vout vss en pgood trim0 trim1 trim2 trim3 trim4` | `blocks/wakrel_ldo.spice` |

## Results

Every bench instantiates `wakrel_core`, and since the core is drawn, sign-off simulates its netlist
extracted by Magic (capacitance only) in each of them. The rows of the core's own benches (`stab_line`,
`stab_start`, `bgr_tc`, `bgr_start`, `bgr_loop`) therefore come wholly from the extracted core, and
the Netlist column says so. The regulator's rows run the extracted core with the error amplifier
and the pass stage from their schematics, which are not drawn and keep their estimated wire loads.
Both columns of figures come from `signoff run signoff/wakrel.toml` on the drawn core, in the
run that the paragraph under the table names. The typical column is its tt items, and the worst column is the worst over tt,
ss_cold (ss, 3.15 V, -40 C) and ff_hot (ff, 3.6 V, 105 C), with the mismatch samples that each row
names.

| Row | Bench and figure | Netlist | Limit | Typical | Worst over corners | Status |
|---|---|---|---|---|---|---|
| regulate_tt | `startup.vout_v` | extracted core, schematic amplifier | 1.71 to 1.89 V | 1.838 V | 1.838 V (tt iload=0.005) | met |
| regulate | `startup.vout_v` | extracted core, schematic amplifier | 1.71 to 1.89 V | 1.838 V | 1.838 V (tt iload=0.005) | met |
| settle | `startup.settle_us` | extracted core, schematic amplifier | at most 50 us | 29.9 us | 41.1 us (ss_cold iload=0) | met |
| stab_line | `stab_line.i_change_pct` | extracted core | at most 1 % | 0.158% | 0.228% (ss_cold) | met |
| stab_startup | `stab_start.i_ua` | extracted core | at least 0.5 uA | 1.9 uA to 2.2 uA | 1.2 uA (ss_cold tramp=1e-05 sample 10) | met |
| vref_tc | `bgr_tc.tc_ppm` | extracted core | at most 60 ppm/C | 26.9 ppm/C | 26.9 ppm/C (tt) | met |
| vref_tc_stretch | `bgr_tc.tc_ppm` | extracted core | at most 30 ppm/C | 26.9 ppm/C | 26.9 ppm/C (tt) | stretch met |
| bgr_startup | `bgr_start.vref_v` | extracted core | 1.1 to 1.3 V | 1.215 V to 1.234 V | 1.234 V (tt tramp=1e-05 sample 10) | met |
| bgr_pm | `bgr_loop.pm_deg` | extracted core | at least 45 deg | 73.8 deg | 71.6 deg (ff_hot) | met |
| vout_low | `ldo_dc.vout_min_v` | extracted core, schematic amplifier | at least 1.71 V | 1.794 V to 1.867 V | 1.794 V (tt temp=105, 3sigma of 20 samples) | met |
| vout_high | `ldo_dc.vout_max_v` | extracted core, schematic amplifier | at most 1.89 V | 1.800 V to 1.872 V | 1.875 V (ss_cold temp=27, 3sigma of 20 samples) | met |
| psrr_1m | `ripple.rej_db` | extracted core, schematic amplifier | at least 20 dB | 41.9 dB | 39.9 dB (ss_cold) | met |
| psrr_1m_stretch | `ripple.rej_db` | extracted core, schematic amplifier | at least 30 dB | 41.9 dB | 39.9 dB (ss_cold) | stretch met |
| psrr_dc | `line.rej_dc_db` | extracted core, schematic amplifier | at least 46 dB | 83.2 dB | 68.8 dB (ss_cold) | met |
| ldo_pm | `loop.pm_deg` | extracted core, schematic amplifier | at least 45 deg | 67.7 deg to 78.8 deg | 60.8 deg (ff_hot iload=0) | met |
| iq | `iq.iq_ua` | extracted core, schematic amplifier | at most 180 uA | 119.2 uA | 119.2 uA (tt) | met |
| model_agree | `model.rej_err_db` | model and extracted core, schematic amplifier | at most 3 dB | 0.4 dB | 0.6 dB (ff_hot) | met |
| startup_peak (own) | `startup.vout_peak_v` | extracted core, schematic amplifier | at most 1.89 V | 1.838 V | 1.838 V (tt iload=0.005 tramp=0.01) | met |
| brownout_peak (own) | `brownout.vout_peak_v` | extracted core, schematic amplifier | at most 1.89 V | 1.838 V | 1.838 V (tt edge=1e-06 iload=0 vdip=1.0) | met |
| brownout_recover (own) | `brownout.vout_end_v` | extracted core, schematic amplifier | 1.71 to 1.89 V | 1.838 V | 1.838 V (tt edge=1e-06 iload=0.005 vdip=0.5) | met |
| brownout_ripple_peak (own) | `brownout.vout_peak_v` | extracted core, schematic amplifier | at most 1.89 V | 1.838 V to 1.843 V | 1.871 V (ss_cold dip_len=6e-05 edge=5e-05 iload=0.005 ripple_pp=0.2 vdip=2.6) | met |
| brownout_ripple_recover (own) | `brownout.vout_end_v` | extracted core, schematic amplifier | 1.71 to 1.89 V | 1.836 V to 1.837 V | 1.837 V (tt dip_len=6e-05 edge=5e-05 iload=0 ripple_pp=0.2 vdip=2.4) | met |
| brownout_ripple_hold (own) | `brownout.vout_dip_min_v` | extracted core, schematic amplifier | at least 1.71 V | 1.835 V to 1.836 V | 1.827 V (ff_hot dip_len=6e-05 edge=5e-05 iload=0.005 ripple_pp=0.2 vdip=3.0) | met |
| stab_startup_slow (own) | `stab_start.i_ua` | extracted core | at least 0.5 uA | 2.0 uA | 1.3 uA (ss_cold tramp=0.1) | met |
| hold_release (own) | `hold.release_v` | extracted core, schematic amplifier | at most 2.95 V | 2.685 V to 2.744 V | 2.766 V (ss_cold sample 9) | met |
| hold_margin (own) | `hold.margin_v` | extracted core, schematic amplifier | at least 0 V | 0.816 V to 0.869 V | 0.772 V (ss_cold sample 3) | met |
| load_step_low (own) | `load_step.rise_min_v` | extracted core, schematic amplifier | at least 1.71 V | 1.798 V to 1.800 V | 1.783 V (ff_hot edge=1e-06 ripple_pp=0.2) | met |
| load_step_fast_low_stretch (own) | `load_step.rise_min_v` | extracted core, schematic amplifier | at least 1.71 V | 1.736 V to 1.738 V | 1.706 V (ff_hot edge=1e-07 ripple_pp=0.2) | stretch missed |
| load_step_high (own) | `load_step.release_max_v` | extracted core, schematic amplifier | at most 1.89 V | 1.888 V to 1.890 V | 1.890 V (tt edge=1e-06 ripple_pp=0) | met |
| load_step_release_low (own) | `load_step.release_min_v` | extracted core, schematic amplifier | at least 1.71 V | 1.825 V to 1.826 V | 1.814 V (ff_hot edge=1e-06 ripple_pp=0) | met |
| load_step_ring (own) | `load_step.release_ring_mv` | extracted core, schematic amplifier | at most 10 mV | 7.7 mV | 7.7 mV (tt edge=1e-06 ripple_pp=0) | met |
| load_step_fast_high (own) | `load_step.release_max_v` | extracted core, schematic amplifier | at most 1.98 V | 1.925 V to 1.927 V | 1.934 V (ff_hot edge=1e-07 ripple_pp=0) | met |
| load_step_fast_high_stretch (own) | `load_step.release_max_v` | extracted core, schematic amplifier | at most 1.89 V | 1.925 V to 1.927 V | 1.934 V (ff_hot edge=1e-07 ripple_pp=0) | stretch missed |
| line_step_low (own) | `line_step.vout_min_v` | extracted core, schematic amplifier | at least 1.71 V | 1.824 V to 1.833 V | 1.817 V (ff_hot fast=0 iload=0.005 ripple_pp=0.2) | met |
| line_step_high (own) | `line_step.vout_max_v` | extracted core, schematic amplifier | at most 1.89 V | 1.842 V to 1.849 V | 1.849 V (tt fast=0 iload=0 ripple_pp=0.2) | met |
| iq_corners (own) | `iq.iq_ua` | extracted core, schematic amplifier | at most 180 uA | 119.2 uA | 178.4 uA (ff_hot) | met |
| iq_stretch (own) | `iq.iq_ua` | extracted core, schematic amplifier | at most 150 uA | 119.2 uA | 119.2 uA (tt) | stretch met |
| psrr_1m_design (own) | `ripple.rej_db` | extracted core, schematic amplifier | at least 35 dB | 41.9 dB | 39.9 dB (ss_cold) | met |
| load_regulation (own) | `regulation.load_mv_per_ma` | extracted core, schematic amplifier | at most 0.72 mV/mA | -0.043 mV/mA | 0.037 mV/mA (ff_hot) | met |
| dropout_vin (own) | `regulation.vin_min_v` | extracted core, schematic amplifier | at most 3.05 V | 2.700 V | 2.724 V (ss_cold) | met |
| model_psrr_1m (own) | `model.model_rej_1m_db` | model | at least 20 dB | 42.2 dB | 40.0 dB (ss_cold) | met |
| model_pm (own) | `model.model_pm_min_deg` | model | at least 45 deg | 67.6 deg | 60.8 deg (ff_hot) | met |
| wakrel_core stab_line | `stab_line.i_change_pct`, in `signoff/wakrel_core.toml` | extracted core | at most 1% | 0.158% | 0.228% (ss_cold) | met |

Rows marked (own) are the project's, in `signoff/wakrel.toml`. The others are the specification's,
in `signoff/wakrel.limits.toml`. Both columns come from `make signoff` (the same two `signoff run` commands that CI makes) at commit 839786b in a development checkout. The 50 mV ripple gives the same rejection as the 200 mV one at tt
(`ripple.rej_db_50mv`), so the regulator is linear at that level.

When the core was first drawn, with the earlier output stage, extraction moved the stabilizer's line figure from
0.090% to 0.187% at ss_cold, the bandgap's margin from 73.9 to 71.7 degrees at ff_hot, the 1 MHz
rejection from 25.7 to 25.3 dB at ff_hot, and settling from 42.4 to 43.9 us at ss_cold. The drift
stayed at 26.9 ppm/C.

The datasheet, [`doc/datasheet.md`](doc/datasheet.md), gives every row with its minimum, typical
and maximum over the corners and names the source of each figure. It adds dropout, line regulation,
output noise and the core's area, and shows the main curves. `scripts/datasheet.py` writes it, and
`scripts/plots.py` its plots, from the last `make signoff` and `make sweep` runs (`make datasheet`).
The committed datasheet was written from the sign-off folder of the last clean-clone CI run
(`build/signoff` of that clone) and from `make sweep`.

### Modes

The rows of `en`, standby, the trim and `pgood` came after the run above, so they are not in its
table. Their figures come from a development `make signoff` at commit 9fa38e1 (the spec check, 66 of
67 items passed, 1852 s; the run was stopped during its planted faults, so it wrote no report and
its faults were not judged). The worst column is taken from that run's `spec/values.csv`, over tt,
ss_cold and ff_hot and the samples and `at` sets of each row. In the same run the no-load input
current was 117.1, 80.8 and 175.0 uA at tt, ss_cold and ff_hot (`iq_corners`), and every locked row
was met at the default trim code. The electrical figures of `doc/datasheet.md` are still those of
the run at 839786b, before the modes, and it says so. Its pin table lists `en`, `pgood` and `trim0`
to `trim4`. The modes' rows, and the thresholds of `en` in the pin table, join it when
`scripts/datasheet.py` is next run on a sign-off run that has them.

| Row | Figure | Limit | Worst over tt, ss_cold, ff_hot | Status |
|---|---|---|---|---|
| enable_settle | `enable.enable_settle_us` | at most 50 us | 42.26 us (ss_cold iload=0.005 mode=0) | met |
| enable_peak | `enable.vout_peak_v` | at most 1.89 V | 1.866 V (tt iload=0 mode=2) | met |
| enable_peak_ripple | `enable.vout_peak_v` | at most 1.89 V | 1.838 V (tt iload=0 mode=0 ripple_pp=0.2) | met |
| enable_recover | `enable.vout_end_v` | 1.71 to 1.89 V | 1.838 V (tt iload=0.005 mode=0) | met |
| en_on_threshold | `enable.en_on_v` | at most 1.26 V | 1.015 V (ss_cold iload=0 mode=4) | met |
| en_off_threshold | `enable.en_off_v` | at least 0.54 V | 0.6401 V (ff_hot iload=0 mode=4) | met |
| disable_time | `enable.disable_us` | at most 250 us | 163.8 us (ss_cold iload=0 mode=0) | met |
| standby_output | `enable.standby_vout_max_v` | at most 0.1 V | 0.00388 V (ff_hot iload=0 mode=0) | met |
| enable_pgood_wait | `enable.enable_pgood_wait_us` | at least 0 us | 11.95 us (ff_hot iload=0 mode=0) | met |
| disable_pgood | `enable.disable_pgood_us` | at most 5 us | 0.3754 us (ss_cold iload=0 mode=0) | met |
| standby_pgood | `enable.standby_pgood_max_v` | at most 0.54 V | 2.819e-08 V (ff_hot iload=0 mode=0) | met |
| standby_tt | `standby.standby_ua` | at most 1 uA | 0.1858 uA (tt) | met |
| standby_corners | `standby.standby_ua` | at most 5 uA | 0.2874 uA (ff_hot) | met |
| trim_low | `trim.vout_min_v` | at least 1.782 V | 1.773 V (ss_cold, 3sigma of 20 samples) | missed |
| trim_high | `trim.vout_max_v` | at most 1.818 V | 1.808 V (ss_cold, 3sigma of 20 samples) | met |
| trim_step | `trim.step_max_pct` | at most 0.3 % | 0.2822 % (ss_cold sample 1) | met |
| trim_range_low | `trim.range_low_v` | at most 1.782 V | 1.767 V (ss_cold sample 6) | met |
| trim_range_high | `trim.range_high_v` | at least 1.818 V | 1.848 V (ff_hot sample 4) | met |
| pgood_fall | `pgood.fall_pct` | 90 to 95 % | 91.37 % (ss_cold sample 9) | met |
| pgood_rise | `pgood.rise_pct` | at most 97 % | 95.03 % (ss_cold sample 10) | met |
| pgood_hysteresis | `pgood.hysteresis_pct` | at least 1 % | 1.171 % (ff_hot sample 6) | met on the bench's 2 mV/us ramp only; failing as a static hysteresis, which is far under 1 % on slow ramps |
| pgood_fall_delay | `pgood.fall_us` | at most 5 us | 1.87 us (ss_cold sample 1) | met |
| startup_pgood_wait | `startup.pgood_wait_us` | at least 0 us | 11.5 us (ff_hot iload=0 tramp=5e-05) | met |
| startup_pgood_end | `startup.pgood_end` | at least 1  | 1  (tt iload=0 tramp=1e-05) | met |
| brownout_pgood_out | `brownout.pgood_out_us` | at most 5 us | 0.5433 us (ss_cold edge=1e-06 iload=0 vdip=0.5) | met with the bench's MIM load; failing at ss_cold, 0 mA, dip to 0.5 V, 1 us edges, with a 500 pF load that does not rise with the capacitance corner |
| brownout_pgood_wait | `brownout.pgood_wait_us` | at least 0 us | 11.2 us (ff_hot edge=5e-05 iload=0 vdip=0.5) | met |
| brownout_pgood_end | `brownout.pgood_end` | at least 1  | 1  (tt edge=1e-06 iload=0 vdip=0.5) | met |
| brownout_ripple_pgood_out | `brownout.pgood_out_us` | at most 5 us | 0.7904 us (ss_cold dip_len=6e-05 edge=5e-05 iload=0.005 ripple_pp=0.2 vdip=2.6) | met |
| brownout_ripple_pgood_end | `brownout.pgood_end` | at least 1  | 1  (tt dip_len=6e-05 edge=5e-05 iload=0 ripple_pp=0.2 vdip=2.4) | met |
| load_step_pgood | `load_step.pgood_min_v` | at least 1.26 V | 1.787 V (ff_hot edge=1e-06 ripple_pp=0.2) | met |


## Model

The model (`model/`) describes the regulator's small signal in named elements, which the `model`
bench (a command bench in `signoff/wakrel.toml`) reads off simulations of the blocks alone at the same
corner and operating point as the closed loop. The rejection and the loop gain are node equations in
those names, so each figure can be traced to the elements that set it. The bench runs at every corner.

### Block runs

1. The whole regulator's operating point at 0 and 5 mA, from a settled transient op, gives every node
   that the blocks share. The shared nodes are the ports of `wakrel_ea` and `wakrel_pass`, read from
   their `.subckt` lines, so a port that appears or goes away needs no change to the runs.
2. The amplifier alone, the pass stage alone with its bench load, and the pass device alone are each
   held at that point by a source on every port. An AC sweep from 10 Hz to 100 MHz at each port in
   turn gives their port admittances. The core alone gives the ripple of `vref`, `nbias` and `ncas`
   per volt of input.
3. `model/ldo.py` reads each element off one entry of those admittances by port name (the port that
   plays each part is set in `Roles`). Conductances are read at 10 Hz and capacitances at 1 MHz. Each
   frequency dependence of the amplifier is a rational fit with named poles and zeros
   (`model/elements.py`): a Sanathanan-Koerner least-squares fit weighted to relative error, over a
   band stated for each path in `FITS`, with its gain held at the 10 Hz value because the loop's DC
   balance rests on it. A pole that lands in the right half plane is reflected and the numerator
   refitted. The log states each fit's worst error over its band.

### Elements

The values are from the model bench at tt and 5 mA in `make signoff` at commit 839786b. The bench
prints them all at every corner and at 0 and 5 mA, the scalars as figures and the fitted responses
as `element` lines of its log.

| Element | Read from | tt, 5 mA |
|---|---|---|
| Pass device gm, gds | pass stage, `vout` row | 13.86 mS, 0.361 mS |
| Cgs with Cgv, gate to `vin` | pass stage, `gate` row; the pass device alone gives Cgs | 1.28 and 0.52 pF |
| Cgd, as the gate and as the drain see it | `gate` and `vout` rows | 0.13 and 0.50 pF |
| Cc, Cff | `comp` row at `vout` and at `vin` | 10.13 pF, 0.46 pF |
| Divider | `vout` to `fb` to `vss` | 60.5 and 30.3 kOhm |
| Load | `vout` row sum | 501 pF, 59.8 uS |
| Output sink, gate on `comp` | `vout` row at `comp` | 44.3 uS |
| Pass copy gm, gmb, gds | `sense` row at `gate`, `copy_top` and `sense` | 73.5, 22.2 and 0.99 uS |
| gm1 through the fold and mirror | amplifier, `gate` row at `fb` | 34.6 uS, fold poles near 4.5 and 19 MHz |
| The pair's other side into `comp` | `comp` row at `fb` | 34.5 uS |
| `vref` low-pass with the VREF/2 tap | `comp` row at `vref` over that at `fb` | 0.50, pole 29 kHz |
| Current buffer gm_c and current gain alpha | `comp` row at `comp`, `gate` row at `comp` | 6.32 mS with a pole at 46 MHz, 1.00 with a pole at 705 MHz |
| Output at `gate` | `gate` row at `gate` | 0.57 MOhm with 51 fF |
| Copy's return: sense diode, and its share into `comp` and the fold | amplifier, `sense` row, and `comp` and `gate` rows at `sense` | 82.2 uS; 81.8 uS with a pole at 3.1 MHz; -1.00 |
| Limiter at `copy_top`, and its kick into the buffer | `copy_top` row, and `comp` row at `copy_top` | 66.6 uS; -31.8 pF |
| Feed-through into the buffer from `vin` | `comp` row at `vin` | 123 uS, poles near 0.8 and 13 MHz |
| Feed-through into the buffer from `nbias`, `ncas` | `comp` row at each | 3233 and 29 uS per volt of the line, pole 0.79 MHz (the `pbias` line) |
| Load and feed-through on `fb` | `fb` row, and the tail's coupling from each line | 0.58 pF; -0.66 pF from `nbias`, -0.27 pF from `vref` |

With the trim, `fb` reaches the divider through the selected tap and its switches, so the divider
reads as 200.6 and 100.3 kOhm from `vout` to `fb` to `vss`, and a new element, the capacitance from
`vout` to `fb` as `fb` sees it, reads 1.01 pF, nearly all of it Cfb (model bench at tt and 5 mA,
`signoff sim` of the trimmed design; the table above is from before the trim).

The core's ripple enters as it was measured, per volt of input at each frequency (at 1 MHz and tt:
0.245 on `vref`, 0.0125 on `nbias`, 0.070 on `ncas`).

### Node equations

With `i_b` the current that the buffer takes from `comp` and delivers, times alpha, out of `gate`,
and `b` the feed-through of each line into it:

    i_b    = gm_c(s) comp - sum of b_line(s) line
    gate:  s(Cgs+Cgv)(gate - vin) + s Cgd (gate - vout) + s Cg,gnd gate + y_out gate
             + alpha(s) i_b + y_direct vin + A_fold(s) A(s) sense = gm1 F(s) (fb - R(s) vref)
    comp:  s Cc (comp - vout) + s Cff (comp - vin) + i_b + sum of b_line line + A(s) sense
             = gm1' T(s) (fb - R(s) vref)
    sense: gm_copy (copy_top - gate) - gmb_copy (vin - copy_top) + gds_copy (copy_top - sense) = y_diode(s) sense
    copy_top: the same copy current = y_limit(s) (vin - copy_top) + sum of its feeds from the bias lines
    vout:  gm (vin - gate) + gds (vin - vout) = (G_L + s C_L) vout + s Cc (vout - comp) + s Cdg (vout - gate)
             + G_top (vout - fb) + gm_sink comp
    fb:    G_top (fb - vout) + G_bottom fb + y_fb fb + sum of the tail's couplings into fb = 0

F, T and R are the fold, tail and reference responses, each per its gain. A(s) is the copy current
that the filtered mirror draws from `comp` per volt at `sense`, and A_fold(s) the same current at
`gate` through the fold and mirror (about -1, so the two cancel at low frequency). The limiter's
kick into the buffer through `pbias` is one of the b_line terms, with `copy_top` as its line. The rejection is `vout`
with `vin` driven at the pin. The loop gain is Tian's method with the probe between the amplifier's
drive and the pass gate, and `vin` behind the source's 1 Ohm and 1 nH, as the `loop` bench takes it.
The noise gains come from the same network.

### What sets the 1 MHz rejection

The bench prints the 1 MHz rejection at 5 mA with one element taken out at a time (`share` lines).
At tt the model gives 42.24 dB. Without Cff it gives 28.22 dB, so Cff's cancellation of the gate's
quadrature error is worth 14 dB. Without the buffer's feed-through from `vin` it gives 26.75 dB, since
that feed-through is what Cff cancels against. Without the limiter's kick into the buffer through
`pbias` it gives 37.82 dB, without the direct feed-through at `gate` 44.91 dB, and without the ripple
on `vref` 46.04 dB. The sink on `comp`, the load on `fb`, the tail's coupling into `fb` and the copy
path each move it by less than 0.8 dB.

### Cross-check and agreement

Stitching the blocks' measured admittances together, one complex value per frequency and nothing
named, is kept as a cross-check (`model/stitch.py`), and the bench prints its figures as
`stitch_rej_1m_db` and `stitch_pm_*`. The bench then runs the `ripple` bench's own deck on the
transistors (50 and 200 mV pp at 1 MHz, 5 mA), measures the 200 mV run with `scripts/sinefit.py`, and
prints `rej_err_db` for row `model_agree`.

| Corner | Model, 1 MHz | Stitched | Transistors | Model PM at 5 / 0 mA | `loop` bench PM at 5 / 0 mA |
|---|---|---|---|---|---|
| tt | 42.24 dB | 42.47 dB | 41.87 dB | 69.9 / 67.6 deg | 70.0 / 67.7 deg |
| ss_cold | 39.98 dB | 40.12 dB | 39.90 dB | 65.4 / 72.9 deg | 65.4 / 72.9 deg |
| ff_hot | 41.44 dB | 41.57 dB | 40.87 dB | 71.1 / 60.8 deg | 71.1 / 60.8 deg |

The model's figures are from `signoff sim signoff/wakrel.toml model --corner C` at commit 9d2db5f, the
`loop` bench's from `signoff sim signoff/wakrel.toml loop --corner C --at iload=0,0.005` at commit
bc2b953 (same circuit). These are development runs, not CI.

### Output error and noise

The same bench estimates the untrimmed output error. The drift is the box range of VREF from 16
ramped runs of the core between -40 and 105 C. The mismatch takes the kit's own coefficients (the
Vth coefficients of the 5 V MOSFETs, the sheet coefficient of `res_high_po`, the IS coefficient of
the PNP) and the drawn sizes from the block files, and sums, as 3 sigma at the output, the bandgap
OTA's offset (pair and load, the load referred by gm from single-device runs) times 1 + Ra/Rb, the
Ra/Rb ratio, the match of the two Ra branches and of the PNPs, the amplifier's pair, fold sinks,
PMOS mirror and class-AB copy (each referred by gm to the pair's input, which sits at the divider's
tap), the divider, and the string that taps VREF/2 for the pair. The divider and that string are
found by following their resistors from node to node. The kit draws one number for a PNP's IS and
its XTI (XTI = 5(1 + mm_is), IS given at 30 C), so the PNP term grows away from 30 C, to 2.1 times
its 30 C value at 105 C. At tt the model predicts 1.800 to 1.869 V (1.838 V nominal) with 1.68% of 3-sigma mismatch.

The noise estimate comes from `.noise`, since ngspice's devices are silent in transient. The core's
noise at `vref` and the amplifier's input-referred noise (gate held through a noiseless 1 kOhm, `comp`
left free) pass through the model's gains from `vref` and from the amplifier's input to `vout`, with
the divider's thermal noise at its tap. The bench also runs `.noise` on the whole regulator with its
named input source at `ac 1`, as the kit notes advise. From 10 Hz to 100 kHz at 5 mA the model gave
238 uV rms at tt against 243 uV from the regulator's own `.noise`. The kit gives a fully-on
`nfet_g5v0d10v5` a negative thermal noise, and every such device in the start-up logic is listed in
the bench's log.

`make sweep` runs the model bench at the three corners with `sweep=1`, which adds 0.1 and 1 mA and
the noise at every load, and the datasheet's curves come from that run.

A planted circuit fault moves a figure of the model. `tests/faults/cc_fifth.patch` draws Cc at a
fifth of its value (2 pF), and the project's row `model_pm` on the model's phase margin must then
fail. In a development run at tt on a patched copy of commit a1225ec the model's margin at 0 mA fell
to 14.4 degrees, as did the `loop` bench's. Cff now holds the 1 MHz rejection at 23.4 dB in the model
and 23.3 dB on the transistors with Cc at a fifth, so the model's rejection row no longer sees this
fault, and `model_psrr_1m` stays as a row on the model's own figure.

## Drawn core

![The drawn wakrel_core](doc/wakrel_core_layout.png)

`layout/core.py` draws `wakrel_core` with gdstk into `build/gds/wakrel_core.gds` (`make layout`), and
`signoff run signoff/wakrel_core.toml` checks it alone: Magic and KLayout DRC, netgen LVS (103
devices on each side after parallel devices are merged, 53 nets, 8 ports), extraction, and the
stabilizer's line row at the three corners. In the clean-clone CI run at commit c85d337 it ended in
SIGNOFF PASS, with an area of 72,164 um2 and 4.63 pF of extracted wiring capacitance. The area grew
from 66,455 um2 when the stabilizer's start-up MIM gave way to the sensing leg's long PMOS stack.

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

At commit 839786b, before the modes, both `signoff run signoff/wakrel.toml` and
`signoff run signoff/wakrel_core.toml` ended in SIGNOFF PASS. With the modes, row `trim_low` is missed
and stands in `signoff/pending` as `wakrel:spec:trim_low`, so the regulator's run ends in SIGNOFF
OPEN at best (the development run at 9fa38e1 above met every other row). The other open items below are the
project's own rows of `signoff/pending` (keys without a colon), which no check of the sign-off judges. Every row that is not met stands in `signoff/pending` with its figure and reason, and
CI prints that list. Only SIGNOFF PASS is signed off. Five planted faults come with the parts that
they test.
`tests/faults/stab_startup_open.patch` cuts the stabilizer's start-up injector in the schematic and
in the drawn core, and sign-off checks that row `regulate_tt` then fails.
`tests/faults/hold_replica_ground.patch` puts the gate of the hold's headroom replica on `vss`, so
the hold lets go at about 1.7 V, and row `hold_margin` must then fail.
`tests/faults/pnp_missing_via.patch` leaves out the via between one outer PNP's emitter and the
metal3 that joins the outer eight, and the core's LVS must then fail.
`tests/faults/cc_fifth.patch` draws Cc at a fifth of its value, and row `model_pm` must then
fail.
`tests/faults/trim_switch_off.patch` puts the gate of the switch that passes tap 3 (code 29) on
`vss`, so that code leaves `fb` floating, and row `trim_step` must then fail.

What is still open:

- The hold still releases at about 2.7 V and has no hysteresis, so an input whose ripple troughs
  cross that point switches the rail off. A hold with 0.3 V of hysteresis was built and works on its
  own, but at 5 mA below about 2.6 V of input the gate must go under `comp`, where the cascode that
  pulls it down stops working, and the brown-out peaks then break `brownout_peak`
  (`doc/failures.md`). It waits for a gate pull-down that reaches about 0.5 V. In the slow dips of
  `brownout` with the ripple on (`make signoff` at commit 839786b) the rail holds at means of 3.0 and
  2.8 V at every corner and load (lowest 1.783 V, ss_cold at 5 mA and 2.8 V), and at means of 2.6
  and 2.4 V the hold switches it off until the input returns, after which it recovers everywhere.
- The `loop` bench breaks the loop only at `gate`, so the output sink's own path is not probed
  (`sink_probe` in `signoff/pending`).
- The comp boost amplifier's two loads are still set by short-channel roll-off (26 to 67 uA over
  the corners, which tracks the unit current within about 8%). Every ratio-set version made the
  loop at ss_cold and 5 mA unstable.
- The output sink stands at 6.5 uA at ff_hot, above the 5 uA that the plan allows at the hot
  corners (`sink_standing`).
- The layout of the amplifier, the pass stage and the top level, and the tests of the drawn
  matching are not built.
- Row `trim_low` is missed. Trimmed at 27 C, 3.3 V and 5 mA, a part falls to 1.776 V at 3 sigma
  over temperature, input and load (tt, 20 samples, against 1.782 V), while `trim_high` holds at
  1.817 V. The output drifts 5 to 10 mV down at both ends of the temperature range, and in some
  samples the amplifier's offset moves by up to 5 mV at `fb` between 5 mA and no load, which the
  untrimmed `ldo_dc` runs show as well (a 16 to 18 mV span within one run in sample 13). The row
  stands in `signoff/pending` with these figures.
- The output noise is about 240 uV rms from 10 Hz to 100 kHz, most of it the reference's. No row
  limits it, and nothing was done to lower it.
- The `loop` bench's operating point comes from ngspice's transient op, run for 200 us, because the
  start-up latches have no unique DC solution. Sign-off notes this on every `loop` run.
- The core is extracted with capacitance only, as the kit notes advise, so wire resistance is not
  in any figure.

The corner crossings (`make crossings`, `doc/crossings.md`) and the start-up sweep with mismatch
(`make ramps`, `doc/ramps.md`) run outside CI, and their results are recorded with the command that
made them, failures too. `make crossings` was last run at commit 839786b and `make ramps` at
commit f51e4f7, whose circuits are the same. Over the start-up sweep (600 runs) every start-up
regulated, the highest output was 1.862 V (tt, 5 mA, 10 ms ramp, one of the 10 samples) and the
slowest settling 41.1 us (ss_cold, 0 mA). At the crossings every locked row held, with 36.7 dB of
rejection at worst (ss, -40 C, 3.6 V), 62.7 degrees of margin and at most 142.7 uA of input current.
Two project rows were missed there. The 1 us release peaked at 1.893 V against 1.89 V at ff, 27 C,
3.15 V with high resistance and capacitance, and the ringing after it was 20.3 mV against 10 mV at ss,
105 C, 3.15 V, where the pass device and the small sink leave the output to fall slowly at no load.
The 100 ns stretch rows were missed as at the three corners, and the model stayed within 0.52 dB of
the transistors.

## How it works

The stabilizer is a PMOS low-voltage cascode mirror over an NMOS beta multiplier, after the ripple
stabilizer of "RFID Regulator Design Insensitive to Supply Voltage Ripple and Temperature Variation"
(Section III-A). Its cascodes hold the unit current within 0.1% from 3.05 to 3.6 V, and it hands two
NMOS lines, `nbias` and `ncas`, to every other block. A unit sink is an `nfet_g5v0d10v5` of W = 5 um,
L = 4 um on `nbias` under a W = 5 um, L = 1 um cascode on `ncas`, and it carries 2 uA at tt. Blocks make
their PMOS lines from local diodes fed by such sinks, decoupled to `vin`, so a PMOS gate moves with
the input and its current does not.

The stabilizer starts from a leg that senses its own current. A unit copy of the core current on
`nbias` holds the injector's gate (`start`) low against a stack of four long PMOS whose gates sit on
`ncas`. With the core dead, `ncas` sits at `vss`, the stack lifts `start` and the injector pulls the
PMOS mirror's gate down, at any input and on any ramp. Once the core runs, the stack carries about
0.1 uA into the copy and the injector's gate sits at a few millivolts. On 100 ms ramps the leg fires
at tt and ss_cold (`start` peaks at 0.74 and 1.00 V in `stab_start`), while at ff_hot the core starts
by itself from leakage at about 1.05 V of input before the stack conducts.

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

The error amplifier is a PMOS-input folded cascode with `fb` as its non-inverting input. `fb` is the
divider's tap that the trim selects, a third of the output (0.6 V) at the default code, and the other input is VREF/2 from a string of
twelve 143 kOhm units on `vref`, behind 430 kOhm that form the 30 kHz low-pass with a 12 pF MIM. The
soft start's switch sits after the tap, so it carries none of the string's 0.7 uA. With the pair at
0.6 V the amplifier needs only 1.72 to 1.88 V of input. The pair (W = 192 um, L = 4 um) carries
4 uA a side. Cc runs from `vout` into the low-impedance node
`comp` of the amplifier, so a rise of `vout` turns the pass device down through the inner loop. That
inner loop, not the main loop, sets the rejection at 1 MHz. The pass device is a long-channel
`pfet_g5v0d10v5` with its body on `vin`, and the divider of gain 1.5 draws the 20 uA minimum load.

A start-up hold (`wakrel_hold`) keeps `gate` at `vin` until two conditions hold together. A replica
of the amplifier's tail and one input device, with its gate on `vref` and four times the real
pair's current density, must have headroom, which happens at 2.62 to 2.82 V of input (the crossings in
`doc/crossings.md`). Since the amplifier now needs only 1.72 to 1.88 V, that is 0.85 to 0.97 V above
the point where the real tail saturates, and still about 0.25 V below the 3.05 V ripple trough. The
bandgap's `ready` must be high. The hold then latches until the replica loses headroom, so a
brown-out below about 2.7 V engages it again. While held, `vfilt` follows `fb` and the filter is
cut off from `vref`. On release the amplifier starts balanced at the present output and its
reference climbs to VREF through the 30 kHz filter. In development runs of the start-up bench at
ss_cold this soft start took about 25 us of the 42 us settling time that sign-off measures there.

The gate is driven by one linear stage. Cc (10 pF) carries the output's slope into `comp`, and the
regulated cascode at `comp` passes it one for one to `gate`, which carries only the pass device,
0.5 pF of Cgv and wiring, about 1.7 pF in all. A 0 to 5 mA step therefore needs about 1.1 pC of gate
charge, which Cc delivers at about 0.1 V of output error and the 8 uA input pair adds to in
proportion. The current buffer has to be fast at 5 mA, where the inner loop crosses near 25 MHz, and
cheap with no load. A 1:150 copy of the pass device (in `wakrel_pass`, on the ports `sense` and
`copy_top`) returns its current to the amplifier, which adds the same slow copy of it to both fold
nodes, so the cascode that pulls `gate` down and the mirror that pulls it up each carry about 20 uA
at 5 mA and 1 to 4 uA at no load. At nominal devices the offset therefore does not move with the
load, but mismatch between the two copies lets it move by a few millivolts at `fb`, as the open
items state. A PMOS of 12 pbias units feeds the copy and caps it. A small sink on `vout` with its
gate on `comp` stands at 2 to 6.5 uA and keeps the pass device out of deep subthreshold at no load.
Cff (0.45 pF from `vin` into `comp`) cancels the quadrature part of the gate's error at 1 MHz, which
lifts the rejection from about 28 to about 40 dB. With Cfb (below) it reaches 42 to 49 dB.

The power-good output `pgood` (`wakrel_pgood`) is a 1.8 V logic level, high while the output is in
regulation. It is the AND of three conditions: a comparator finds `fb` above a tap at 0.93 of
`vhalf`, the hold has released the gate (`enabled`), and the bandgap is `ready`. The tap splits the
first unit of the lower VREF/2 string, which carries no switch current, so the threshold follows the
amplifier's own reference. The comparator is a PMOS pair (W = 32 um, L = 4 um) on the 0.6 V taps,
fed by a quarter of a pbias unit (0.29 to 0.74 uA over the corners), so its tail stays out of triode
down to about 2 V of input, well under the hold's engage point. Its loads are cross-coupled, but
they leave the latch only just bistable, so the rising and falling thresholds nearly coincide. The
hysteresis that the pgood bench prints is mostly the comparator's delay on its 2 mV/us ramp. We copy the
trip side's current into `silent`, a node that four long PMOS with their gates on `vss` pull up to
`vout` (0.12 to 0.15 uA), through two switches on `enabled` and `ready`. So pgood rises only on
current from a working comparator. A dead comparator or stabilizer, a held amplifier or a reference
that is not ready leaves `silent` high and pgood low, also in a dip to 0.5 V where `vout` stays near
1.1 V. This holds except at -40 C on slow devices with no load. There the output sits near 1.0 V on
the pass device's drain-to-well diode, where the four pull-ups barely conduct, so in a dip to 0.5 V
pgood follows the output down until the collapse detector (below) acts near 0.8 V (runs of the
brownout deck at ss_cold with an ideal 500 pF load in place of its MIM plates).

The trip tap follows the soft start, so the comparator passes its threshold long before the output
has settled. A rising-edge delay of 1.76 MOhm and 18 pF therefore follows, built from the soft start's
own kinds of resistor and capacitor, and pgood rises 28 to 38 us after the output returns. The delay
resets in well under a microsecond, so pgood falls 1.0 to 2.0 us after the output drops below 90%.
The last stage is a NOR with `sleep` (high while `en` is low), and two devices pull pgood down from
the input side. One is on `held`. The other is driven from a small capacitor that keeps a copy of
`vout` once the input falls, because a dip at 5 mA empties `vout` in under a microsecond, before the
`vout`-powered stages can act, and at -40 C pgood would otherwise keep about 0.6 V. In the good state
pgood costs the comparator's tail from `vin` and `silent`'s pull-up from `vout`: 0.47 and 0.14 uA at
tt, 0.29 and 0.12 uA at ss_cold, 0.74 and 0.15 uA at ff_hot (operating points of development runs).

The reference settles at its least-drift level of about 1.226 V rather than at 1.200 V, so with the
divider gain of 1.5 the output sits near 1.84 V at tt, inside the 1.71 to 1.89 V window. Every row of
the specification is judged there, at trim code 00000, and the trim below brings a part to 1.800 V.

The trim sets the divider's gain after the core and leaves VREF at its least-drift level. The divider
(90.8 kOhm, which is also the minimum load and the discharge path) has a 2.5 kOhm segment from
`trim_low` at 0.328 of the output to `trim_high` at 0.356, and a string of 31 equal units
(`res_high_po`, W = 1 um, L = 20 um, 6.9 kOhm) lies across it. The taps of that string divide the
segment's voltage evenly whatever the unit's value, so each one moves `fb` by 0.09% of the output, and
the lengths of the main strips put tap 6 at vout/3 (within 0.002% at tt in a DC run of the divider
alone, and 0.007% from -40 to 105 C). A tree of 62 NMOS switches (W = 1 um, L = 0.5 um) in five
levels passes one tap to `fb`. They carry no DC current, because `fb` goes only to gates, so their
resistance and its drift drop out. Code c selects tap (c + 6) mod 32:

| Code | Tap | Output |
|---|---|---|
| 00000 | 6 | untrimmed (vout/3 at `fb`) |
| 00001 to 11001 | 7 to 31 | one step lower each, 6.3% lower at 11001 |
| 11010 to 11111 | 0 to 5 | 1.6% higher at 11010, one step higher at 11111 |

A step is 0.27% of the output at the top of the range and 0.25% at the bottom. `fb` sits behind the
string's taps and five switches, about 80 kOhm, and with the pair's gate that lag slowed the loop, so
a 1 pF MIM (Cfb) from `vout` to `fb` carries the output's edges to `fb` directly. Without it the
ringing after a 1 us release rose from 7.7 to 12.6 mV at tt, past its 10 mV row. With it the ringing is
1.8 mV, the 1 MHz rejection is 42.1 to 49.1 dB over the three corners (39.9 to 41.9 dB before the
trim), and the lowest phase margin is 62.8 degrees at ff_hot and no load (60.8 before), while the
margins at 0.1 and 1 mA fell by up to 5 degrees.

Each trim pin (a static 1.8 V level from fuses or registers) drives an NMOS that pulls a node down
against about a tenth of a pbias unit (0.2 uA at tt), so that node is the bit inverted at the input's
level. A bit held high draws that current while the regulator runs and nothing in standby, when the
bias is off, and a bit held low draws nothing. An NMOS on `sleep` holds the node low in standby, so no
gate input floats. Two crossed NOR gates drive each bit's `sel` and `seln`, and each line rises only
once its partner has fallen below the NOR's threshold, so taps change break-before-make. In a run of
one bit alone at each corner, with 5 and 60 fF on the lines, the partner was below 15 mV when a
rising line reached 1.4 V. The NOR gates run from a quiet line, `vin` filtered near 45 kHz by five
long PMOS in series and 2 pF, because every switch that is on couples its gate into `fb`. With the gates on `vin`, and
before Cfb, the 1 MHz rejection fell to about 34 dB.

The `trim` bench (`scripts/trim.py`, a command bench) runs each sample in two decks. The first powers
up at 27 C, 3.3 V and 5 mA and steps the pins through all 32 codes, 20 us each, and the output over the
last 2 us of each code forms the table. `scripts/trim_search.py` picks the code nearest 1.800 V, and the
bench stops with an error when no code lies within half a step of it or a code is missing. The second
deck powers up at that code and holds it at -40, 27 and 105 C, at 3.15, 3.3 and 3.6 V and at 0 and
5 mA. Both decks place the same devices in the same order, so ngspice draws the same mismatch in
both, and the bench checks that the held deck gives the table's output again within 0.5 mV (it
agreed within 16 uV in every sample). A sample takes about 38 s of one core.

`en` (`wakrel_enable`) is a static 1.8 V input. It drives an NMOS that pulls a node down against a
weak PMOS latch (W = 1 um, L = 16 um) whose gate is the shifter's own output, so neither state draws
current from the input. Once the regulator runs, the latch is off and an eighth of a pbias unit
takes its place as the pull-up, which lifts the node when `en` falls and then goes away with the
bias. A small MIM from that node to `vin` keeps a part that is powered up with `en` low disabled on
any ramp. Two inverters give `awake` and `sleep`. While disabled, a PMOS switch (W = 40 um,
L = 0.5 um) takes the supply from the stabilizer and bandgap core, so every bias line of the
regulator falls with it, the hold is forced on and its stack cut, the gate sits at `vin` and the
divider discharges the output. Enabled, the switch drops about 4 mV at the core's current, and that
current is the stabilized one, so the ripple reaches the core as before. Raising `en` is then a
power-up of the core with the input already there, through the same hold and soft start. The shifter
switches at 0.80 to 1.02 V of `en` rising and 0.64 to 0.88 V falling (enable bench, slow ramps, tt to
ff_hot), and the standby current is a few hundred nanoamperes, mostly leakage.

The comp boost's two loads went from W = 4 to 3.75 um to pay for the modes' current at ff_hot, where
the no-load current had stood within 2 uA of the 180 uA row. That took the gain margin of the loop at
ss_cold and 5 mA from 4.6 to 4.0 dB, with the phase margin there at 65.1 degrees (loop bench at
ss_cold, development runs).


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
Known networks check the model's equations in both signs: a transconductor loaded on both sides of
Tian's probe, a loop through gm1 alone, and a pass device with Cg, Cc and a current buffer of gain
+1 or -1 fed from `vin`, where a swapped sign in the injection, the buffer's gain, a feed-through or
gm1 makes them fail. The rational fits are checked on known poles and zeros, and the error budget on
the PNP's XTI share and the divider and VREF/2 strings.
Their inputs are in `tests/cases/` (`make_model_cases.py`) or made in the test.
The trim search (`scripts/trim_search.py`, `tests/test_trim_search.py`) is tested on a known
table of the 32 codes built from the divider's design, with targets on either side of a midpoint, the
codes reversed, half a step inside and outside either end, a part too low to reach 1.800 V, and a
missing, repeated, garbled, out-of-range or non-finite code, which must fail. Its largest step is
checked on the known table and on a code stuck on its neighbour at two places, in both code orders. The
trim bench's own tests (`tests/test_trim_bench.py`) check its window reader on a known waveform and
on a cut, garbled or missing file, and that its two decks place the same devices in the same order.
The tables are in `tests/cases/`, written by `tests/cases/make_trim_cases.py`.

`.ci/run` installs what it uses (`make` and `patch` from Debian, the Python packages of
`requirements.txt` from PyPI), runs `make test`, draws the core, prints `signoff/pending`, and then runs
`signoff run` on every configuration in `signoff/`. In a fresh clone with an empty HOME on this
8-core machine it took 946 s at commit c85d337, of which the regulator's rows took 771 s and its
three planted faults 156 s. The datasheet's figures come from that run, with the curves of
`make sweep`. The pgood bench came later and was not timed in CI. It makes 30 runs, which took
105 s on 3 cores in a development run. The pgood figures of `startup`, `brownout` and `load_step` come
from their existing runs.
Every bench simulates the extracted core with its wiring capacitors. A 2-core machine was not
tried; scaling the 8-core run by the cores gives about an hour, inside CI's 120 minutes but over
its 30-minute aim.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | One subcircuit a file |
| `layout/` | The gdstk script of the drawn core and its device drawing functions |
| `scripts/layout_png.py` | Renders the drawn core to a PNG |
| `benches/` | One ngspice deck a bench, and `load.spice` with the regulator load and the stabilizer probe |
| `gmid/`, `scripts/gmid.py` | gm/ID sweeps of the 5 V devices and the script that prints their tables |
| `scripts/sinefit.py` | The `ripple` bench's sine fit |
| `scripts/trim.py`, `scripts/trim_search.py` | The `trim` bench and its code search |
| `model/` | The model and its command bench |
| `scripts/plots.py`, `scripts/datasheet.py` | The datasheet's plots and tables |
| `signoff/` | The sign-off configurations of the regulator and of the drawn core, the locked limits and `pending` |
| `crossings/` | The configurations of the runs outside CI: the corner crossings and the start-up sweep |
| `scripts/run_report.py` | Writes such a run's table and figures as a document |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | The datasheet and its plots, the review table, the design failures, the gm/ID tables and the records of the runs outside CI |
