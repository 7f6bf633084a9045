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
| `wakrel_ea` | `vin vss nbias ncas vref fb gate comp` | `blocks/wakrel_ea.spice` |
| `wakrel_pass` | `vin vss gate vout fb comp` | `blocks/wakrel_pass.spice` |
| `wakrel_ldo` | `vin vout vss` | `blocks/wakrel_ldo.spice` |

## Results

The typical column comes from `make table` (each bench through `signoff sim` at tt, 3.3 V, 27 C, on
the schematic). The worst column comes from `signoff run signoff/wakrel.toml` in the last clean-clone CI
run, over tt, ss_cold (ss, 3.15 V, -40 C) and ff_hot (ff, 3.6 V, 105 C), also on the schematic, with the mismatch samples that
each row names. No figure comes from an extracted layout yet, because the core is not drawn.

| Row | Bench and figure | Limit | Typical | Worst over corners | Status |
|---|---|---|---|---|---|
| regulate_tt, regulate | `startup.vout_v` | 1.71 to 1.89 V | 1.839 V | 1.830 to 1.839 V | met |
| settle | `startup.settle_us` | at most 50 us | 19.3 us | 19.3 us (tt, 5 mA) | met |
| startup_peak (own) | `startup.vout_peak_v` | at most 1.89 V | 1.839 V | 1.855 V (ss_cold, 0 mA) | met |
| stab_line | `stab_line.i_change_pct` | at most 1% | 0.058% | 0.084% (ss_cold) | met |
| stab_startup | `stab_start.i_ua`, 10 samples, both ramps | at least 0.5 uA | 1.75 uA | 1.11 uA (ss_cold) | met |
| vref_tc | `bgr_tc.tc_ppm` | at most 60 ppm/C (stretch 30) | 26.9 ppm/C | tt only | met, stretch met |
| bgr_startup | `bgr_start.vref_v`, 10 samples, both ramps | 1.1 to 1.3 V | 1.221 to 1.232 V | 1.215 to 1.232 V | met |
| bgr_pm | `bgr_loop.pm_deg` | at least 45 deg | 76.5 deg | 74.5 deg (ff_hot) | met |
| vout_low | `ldo_dc.vout_min_v`, 3 sigma of 20 samples | at least 1.71 V | 1.802 V | 1.801 V (ff_hot, 105 C) | met |
| vout_high | `ldo_dc.vout_max_v`, 3 sigma of 20 samples | at most 1.89 V | 1.864 V | 1.867 V (ss_cold, 27 C) | met |
| psrr_1m | `ripple.rej_db` | at least 20 dB (stretch 30) | 26.8 dB | 26.4 dB (ff_hot) | met, stretch missed |
| psrr_dc | `line.rej_dc_db` | at least 46 dB | 77.5 dB | 76.0 dB (ff_hot) | met |
| ldo_pm | `loop.pm_deg` at 0, 0.1, 1 and 5 mA | at least 45 deg | 71.2 deg | 66.8 deg (ff_hot, 0 mA) | met |
| iq | `iq.iq_ua` | at most 180 uA | 100.2 uA | tt only | met |
| load_step_low (own) | `load_step.rise_min_v`, 1 us edge, ripple off and on | at least 1.71 V | 1.358 V | 1.281 V (ff_hot) | missed, pending |
| load_step_high (own) | `load_step.release_max_v`, 1 us edge, ripple off and on | at most 1.89 V | 1.881 V | 1.892 V (ss_cold) | missed, pending |
| load_step_release_low (own) | `load_step.release_min_v`, 1 us edge, ripple off and on | at least 1.71 V | 1.652 V | 1.597 V (ss_cold) | missed, pending |
| load_step_fast_high (own) | `load_step.release_max_v`, 100 ns edge, ripple off and on | at most 1.98 V (stretch 1.89) | 2.738 V | 2.803 V (ff_hot) | missed, pending |
| model_agree | `model.rej_err_db` | at most 3 dB | | | not built, pending |

Rows marked (own) are the project's, in `signoff/wakrel.toml`. The others are the specification's,
in `signoff/wakrel.limits.toml`. The 50 mV ripple gives the same rejection as the 200 mV one at tt
(`ripple.rej_db_50mv`), so the regulator is linear at that level.

## Sign-off

`signoff run signoff/wakrel.toml` ends in SIGNOFF OPEN. Every row that is not met, and every part of
the specification that is not built yet, stands in `signoff/pending` with its figure and reason, and
CI prints that list. Only SIGNOFF PASS is signed off. One planted fault, `tests/faults/stab_startup_open.patch`,
cuts the stabilizer's start-up injector, and sign-off checks that row `regulate_tt` then fails.

What is still open:

- The load-step rows. A 0 to 5 mA step in 1 us needs the gate to fall about 0.65 V, and all of that
  charge comes through Cc, so with Cg and Cc both near 20 pF the output droops by about half a volt.
- The model and its agreement row, the drawn and extracted core, the layout fault and the fault that
  must move a model figure.
- The corner crossings outside CI (slow and cold, fast and hot at low supply) have not been run yet.
- The stabilizer's start-up leg is kicked by the input ramp through a MIM. It was run with 10 us and
  1 ms ramps only.
- The bandgap's `ready` output is not wired into the error amplifier yet. On the return from a deep
  brown-out with 1 us edges (to 0.5 or 1.0 V), VREF still rises to 1.33 to 1.49 V for a few
  microseconds before the OTA takes over, because the take-over logic holds its state while the
  input sits below about 1 V. `ready` stays low over that time.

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
output goes high about 8 us after that, once VREF is within 1% of its final value, and falls at once
when any of those conditions drops.

The error amplifier is a PMOS-input folded cascode with `fb` as its non-inverting input. `vref`
reaches it through a `res_high_po` and MIM low-pass. Cc runs from `vout` into the low-impedance node
`comp` of the amplifier, so a rise of `vout` turns the pass device down through the inner loop. That
inner loop, not the main loop, sets the rejection at 1 MHz. The pass device is a long-channel
`pfet_g5v0d10v5` with its body on `vin`, and the divider of gain 1.5 draws the 20 uA minimum load.

The reference settles at its least-drift level of about 1.226 V rather than at 1.200 V, so with the
divider gain of 1.5 the output sits near 1.84 V at tt, inside the 1.71 to 1.89 V window. Wakrel has no
trim.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command. It is needed to run the benches and the checks, and only its last line SIGNOFF PASS means signed off. |
| ngspice | Every bench |
| Magic, netgen | DRC and LVS of the drawn core, once it is drawn |
| Python 3 with numpy, scipy, control, gdstk, matplotlib, pytest | The sine fit, the gm/ID tables, the tests |

## Commands

Two commands do all the set-up on a fresh machine. The first runs the regulator's main benches at the
typical corner and prints their rows as a table, the second runs the tests.

```
make table
make test
```

`make signoff` runs the whole sign-off (`signoff run signoff/wakrel.toml`), and `.ci/run` does what CI
does. `make gmid` rewrites `doc/gmid_tables.md` from the gm/ID sweeps of the kit devices.

## Tests and CI

`make test` runs the tests of the project's own measurement code under pytest. The ripple sine fit
(`scripts/sinefit.py`) is tested on a known sine, a swapped sign, unequal amplitudes in both orders,
dead-state waveforms (a flat output, an output stuck at the input, an output swinging out of its window, a missing ripple) and truncated,
garbled or missing files, which must fail. Its inputs are in `tests/cases/`, written by
`tests/cases/make_cases.py`.

`.ci/run` installs what it uses (`make` and `patch` from Debian, the Python packages of
`requirements.txt` from PyPI), runs `make test`, prints `signoff/pending`, and then runs
`signoff run` on every configuration in `signoff/`. In a fresh clone with an empty HOME on this
8-core machine it took 285 s, of which the sign-off took 280 s, and the whole run used about 35 CPU minutes. On a
2-core machine we expect about 18 minutes, an estimate from that CPU time that was not run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | One subcircuit a file |
| `benches/` | One ngspice deck a bench, and `load.spice` with the regulator load and the stabilizer probe |
| `gmid/`, `scripts/gmid.py` | gm/ID sweeps of the 5 V devices and the script that prints their tables |
| `scripts/sinefit.py` | The `ripple` bench's sine fit |
| `signoff/` | The sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | The review table, the design failures and the gm/ID tables |
