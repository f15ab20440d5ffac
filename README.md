# pintail-front

pintail-front is one channel of a charge-sensitive front end for silicon-strip readout, designed at
transistor level in SKY130 (sky130A). A hit of 1 MIP (24,000 electrons) on a strip of 5 to 20 pF is
integrated by a charge amplifier, shaped into a CR-RC pulse that peaks within 25 ns of the charge for
a 40 MHz bunch clock, and buffered onto a 1 pF sampling capacitor. A 3-bit charge injector, stepped
by a small SystemVerilog controller, lets a production tester calibrate the channel. The channel
runs from 1.62 to 1.98 V over 0 to 70 C.

The feedback transistor of the charge amplifier is held in weak inversion by a replica bias: a
copy of the input's DC level sits on the source of eight replica units that carry a nA reference,
and their gate voltage drives the feedback pfet. Its conductance is therefore set by the bias and
never by the detector's leakage, and a hit or leakage in the readout polarity only opens it
further.

```
 strip model (bench)     preamp             shaper                 buffer
 5-20 pF, leakage,  -->  folded cascode --> CR into OTA       -->  native     --> nfet switch --> 1 pF
 charge pulse            Cf 400 fF MIM      R2 || C2 feedback      follower       (bench load)
        ^                Mf feedback pfet   (res_high_po, MIM)
        |                    ^
   injector, 3-bit MIM   fbbias: replica of Mf, level shift, nA mirror, all bias voltages,
        ^                        and the loop reset switch across Mf  <-- por: power-on reset
        |                                                                   |  (por_n)
   pintail_testctl (SystemVerilog) <-- bunch clock 40 MHz, test_en, period <-+  --> ready
```

The datasheet, with every figure's source and run, the plots, the levels and the tester's record
format, is [doc/datasheet.rst](doc/datasheet.rst).

## Results

The figures below come from one `signoff run` of each configuration, made by `.ci/run` on a clean
clone of this repository at commit 3a7dedb on 2026-12-22 (8 cores, empty HOME, 1408 s). Every
cell of the channel is drawn, and every analog row is simulated with the extracted netlists of all
six (Magic, capacitance only, written by `make pex`). signoff notes only the kit's buffer cells in
`testmode` as simulated from SPICE. The rows `model_agreement`, `model_enc_10pf` and `pileup` come
from the model, fitted by the `model` bench from block runs of the extracted channel at the same
corner. The tt column gives the value at the typical corner (two values where the row is taken at
two detector capacitances: 5 and 20 pF, or 0 and 1 pF for `pm_preamp_open`). "Worst" is the value
nearest to or furthest past its limit over the five corners (tt, ss_cold, ss_hot, ff_hot and
ff_hot_low) or over the ten mismatch samples at tt. `vfb_min`, `stray_pulse`,
`preamp_resistor_noise`, `model_enc_10pf`, `ctl_reset_idle`, `inj_powerup`, `supply_rejection`,
`pm_replica`, `pm_preamp_open`, `linearity_strips` and the `por_` rows are the project's own rows, and the last six are
the rows on each drawn cell alone (`signoff/core.toml`); the rest are the specification's. Both
configurations end in `SIGNOFF PASS`, and all seven planted faults are caught (five in
`signoff/pintail.toml`, two layout faults in `signoff/core.toml`).

| Row | Limit | tt | Worst (where) | Status | Source |
|---|---|---|---|---|---|
| `enc_10pf` | ≤ 1500 e | 1214 | 1405 (ff_hot) | met | extracted channel |
| `peaking_20pf` | ≤ 25 ns | 18.8 | 22.9 (ss_hot cdet=20p) | met | extracted channel |
| `residue_50ns` | ≤ 40 % | 7.46, 11.4 | 22.1 (ss_hot cdet=20p) | met | extracted channel |
| `linearity` | ≤ 2 % FS | 0.341 | 0.772 (ff_hot) | met | extracted channel |
| `leakage_50na` | ≤ 10 % | 1.90 | 2.65 (ss_cold) | met | extracted channel |
| `inj_fullscale` | ≤ 10 % | 0.451 | 6.19 (ff_hot_low) | met | extracted channel |
| `inj_steps` | ≤ 2 % FS | 0.456 | 0.631 (ff_hot) | met | extracted channel |
| `power` | ≤ 1.8 mW | 1.750 | 1.750 (tt) | met | extracted channel |
| `hit_1mip_typ` | ≥ 40 and ≤ 60 mV | 50.7 | 50.7 (tt cdet=10p) | met | extracted channel |
| `peak_10mip` | ≥ 0.4 and ≤ 0.6 V | 0.505 | 0.448 (ss_hot) | met | extracted channel |
| `testmode` | ≥ 8 strobes | 8 | 8 (every corner) | met | extracted channel |
| `pm_preamp` | ≥ 60 deg | 70.1, 101 | 69.1 (ss_cold cdet=5p) | met | extracted channel |
| `pm_shaper` | ≥ 60 deg | 102 | 101 (ss_cold) | met | extracted channel |
| `startup` | ≤ 200 us | 89.2 | 132 (ss_cold) | met | extracted channel |
| `linearity_mm` | ≤ 2 % FS |  | 0.525 (tt sample 4) | met | extracted channel |
| `peak_10mip_mm` | ≥ 0.4 and ≤ 0.6 V |  | 0.510 (tt sample 8) | met | extracted channel |
| `leakage_50na_mm` | ≤ 10 % |  | 3.93 (tt sample 7) | met | extracted channel |
| `inj_fullscale_mm` | ≤ 10 % |  | 1.08 (tt sample 9) | met | extracted channel |
| `inj_steps_mm` | ≤ 2 % FS |  | 0.720 (tt sample 9) | met | extracted channel |
| `model_agreement` | ≤ 5 % | 0.895 | 0.946 (ff_hot_low) | met | model against extracted channel |
| `ctl_bench` | ≤ 0 failures | 0 | one run | met | Icarus |
| `ctl_reset` | ≤ 0 outputs | 0 | one run | met | Icarus |
| `ctl_route` | ≤ 0 violations | 0 | one run | met | OpenROAD flow |
| `ctl_setup_slow` | ≥ 0 ns | 4.38 | one run | met | OpenROAD flow |
| `ctl_hold_slow` | ≥ 0 ns | 0.413 | one run | met | OpenROAD flow |
| `ctl_setup_fast` | ≥ 0 ns | 4.81 | one run | met | OpenROAD flow |
| `ctl_hold_fast` | ≥ 0 ns | 0.157 | one run | met | OpenROAD flow |
| `enc_slope` | ≤ 60 e/pF | 72.6 | 85.6 (ff_hot) | stretch, missed at 5 of 5 | extracted channel |
| `pileup` | ≤ 5 % | 3.04 | 4.05 (ss_hot) | stretch, met | model |
| `vfb_min` | ≥ 0.1 V | 0.332 | 0.252 (ss_cold) | met | extracted channel |
| `stray_pulse` | ≤ 0.25 MIP | 0.0896 | 0.157 (ff_hot) | met | extracted channel |
| `preamp_resistor_noise` | ≥ 1 % | 5.81 | 5.27 (ss_cold) | met | extracted channel |
| `model_enc_10pf` | ≤ 1500 e | 1202 | 1386 (ff_hot) | met | model |
| `ctl_reset_idle` | ≤ 0 errors | 0 | one run | met | Icarus |
| `inj_powerup` | ≤ 1 % | 0.000715 | 0.0100 (ss_cold) | met | extracted channel |
| `supply_rejection` | ≤ 250 e/mV | 89.2 | 116 (ss_cold) | met | extracted channel |
| `pm_replica` | ≥ 60 deg | 85.1 | 85.1 (ss_cold) | met | extracted channel |
| `pm_preamp_open` | ≥ 45 deg | 51.5, 55.3 | 51.1 (ss_cold cdet=0) | met | extracted channel |
| `linearity_strips` | ≤ 2 % FS | 0.564, 0.125 | 1.33 (ff_hot cdet=5p) | met | extracted channel |
| `por_trip_rise` | ≥ 1.0 and ≤ 1.5 V | 1.309 | 1.324 (ss_cold) | met | extracted channel |
| `por_trip_fall` | ≥ 1.05 V | 1.212 | 1.171 (ff_hot) | met | extracted channel |
| `por_hysteresis` | ≥ 0.05 V | 0.096 | 0.095 (ff_hot_low) | met | extracted channel |
| `por_delay` | ≥ 20 and ≤ 100 us | 48.2 | 42.6 (ff_hot_low) | met | extracted channel |
| `por_ready_delay` | ≥ 30 and ≤ 100 us | 56.3 | 84.5 (ss_hot) | met | extracted channel |
| `por_current` | ≤ 1 uA | 0.229 | 0.374 (ff_hot) | met | extracted channel |
| `por_dip_restart` | ≥ 1 | 1 | 1 (every corner) | met | extracted channel |
| `por_trip_rise_mm` | ≥ 1.0 and ≤ 1.5 V |  | 1.310 (tt sample 7) | met | extracted channel |
| `preamp_charge_gain` | ≥ 1.8 and ≤ 2.9 mV/fC | 2.31 | 2.05 (ss_hot) | met | extracted cell |
| `fbbias_vfb` | ≥ 0.1 V | 0.332 | 0.252 (ss_cold) | met | extracted cell |
| `shaper_gain` | ≥ 7.8 and ≤ 8.9 V/V | 8.43 | 8.06 (ff_hot_low) | met | extracted cell |
| `buffer_gain` | ≥ 0.75 and ≤ 1 V/V | 0.806 | 0.795 (ff_hot_low) | met | extracted cell |
| `injector_q7` | ≥ 34.6 and ≤ 42.2 fC | 38.0 | 35.8 (ff_hot_low) | met | extracted cell |
| `por_cell_trip_rise` | ≥ 1.0 and ≤ 1.5 V | 1.309 | 1.324 (ss_cold) | met | extracted cell |

The ENC is a `.noise` estimate at the sampling capacitor with the injector off, divided by the
simulated peak per electron. ngspice's devices are silent in transient, so no figure here includes
noise in a pulse. The stretch slope row is missed at every corner. The controller's setup and hold
slacks are taken at the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty with a 5% derate on
cells and nets.

The short benches and `linearity` were also run at 36 crossings of the operating range (`make
crossings`, outside CI) with every cell extracted, on the circuits of commit 3a7dedb. Every row of
the six benches is met at all 36 (`doc/crossings.rst`), with peaking at 23.0 ns, linearity at 1.49%
(5 pF, ss with R and C low, 1.98 V, 0 C), the 10 MIP peak from 0.421 to 0.589 V and start-up at
118 us at worst.

## Drawn cells

Every cell of the channel is drawn by a Magic Tcl script of its own (`layout/CELL.tcl`) from the
kit's device generators, with every wire drawn by the script. The preamp, shaper, buffer and
injector scripts share four paint primitives (`rect`, `via`, `via4`, `put`) from `layout/paint.tcl`. All six pass Magic's and KLayout's
DRC with no error and match their schematics in LVS (`signoff run signoff/core.toml`), and every
analog row is simulated from their extracted netlists. The areas are the bounding boxes of the GDS
that `make layout` writes at commit 93a3585.

| Cell | Width x height (um) | Area (um2) | Matching and placement |
|---|---|---|---|
| `preamp` | 148.9 x 248.3 | 36,984 | input device in eight rows of 42 fingers with dummy fingers at the row ends, each row followed by 14 fingers of its cascode on the same drain strap; M2's 72 fingers, their degeneration resistors and the local diode in one array; M4 with its resistors and diode likewise; the fold bypass Cbyp above Cf and Ccomp |
| `fbbias` | 98.5 x 129.4 | 12,740 | Mf and its eight replica units in a 3 x 3 common centroid, Mf in the centre, each in its own well island (Mf's on `in`, the units' on `vrep`), inside a ring of 16 dummies; the loop reset switch at the end of Mf's row, outside the ring |
| `shaper` | 104.9 x 66.9 | 7,023 | input pair as dummy, M1, M2, M2, M1, dummy in one row; R1 and R2 as one array of 0.35 x 30 um units with a dummy at each end; C2 (3.6 um) inside the 4 x 7 array of C1 units, with `fb` dropping straight to R2's end; 0.27 fF of wiring from `sum` to `fb` and none to `sh` |
| `buffer` | 64.8 x 25.1 | 1,625 | sink and its mirror in one row of 10 um fingers (dummy, MS, MB2, MS, dummy), one orientation; the follower in ten 1 um fingers beside the `out` trunk |
| `injector` | 127.1 x 261.9 | 33,293 | the seven units in the 3 x 3 core of a 5 x 5 MIM array, bit 0 in the centre, bit 1 on a diagonal and bit 2 on the cross, inside a ring of dummies; each unit's series gate and keeper beside it, all alike; one switch copy per unit, drawn alike, in two rows under two track bands; `in` on an identical m5 cross over every unit, above a vss shield |
| `por` | 133.7 x 69.5 | 9,289 | MPS and MPM side by side; the nfets on `ibias` in one row; the two timer pairs side by side; outputs on the top edge, `ibias` and `vbp` on the bottom edge with the timer capacitors |

In the CI run at 3a7dedb, Magic extracts 1786 fF of wiring capacitance in the preamp, 691 fF in the feedback bias, 350 fF in
the shaper, 104 fF in the buffer, 2510 fF in the injector and 751 fF in the reset cell. The channel's cells add up to 100,954 um2. The widest is the preamp at 148.9 um, which sets the
channel's pitch if the cells are stacked.

![preamp layout](doc/img/preamp.png)
![fbbias layout](doc/img/fbbias.png)
![shaper layout](doc/img/shaper.png)
![buffer layout](doc/img/buffer.png)
![injector layout](doc/img/injector.png)
![por layout](doc/img/por.png)

The cells are simulated from `build/pex/CELL.spice`. `make pex` takes Magic's extraction from
`signoff extract` and `pintail.pex` rewrites it. The fingers of each device are merged into one
instance with the width summed and `nf` set to the finger count. Every fixed-width high-po
resistor, which the extraction names `res_high_po_0p35`, is written in the schematic's form
(`res_high_po` with its w and l). That is a normalisation only: under signoff's model set the two
names are the same resistor, with the same resistance and the same noise. Two planted layout faults
are caught by LVS: `mf_well_vdd` (Mf's well on vdd) and `shaper_r2_open` (a mistyped joint in the
shaper's resistor list, which leaves R2 open).

## Power-up and supply ripple

The channel is also checked where a chip meets it. A supply from a regulator or a bench supply ramps
in anything from microseconds to tens of milliseconds, and the bias reference may come with it or
later. The reset cell `por` holds a switch across the feedback transistor Mf closed while `vdd` is
below its trip (about 1.26 to 1.31 V rising, with 80 mV of hysteresis) or the bias is absent, and for
about 40 to 70 us after both are there, so that `in` and `pre` come up together. A second release
about 45 to 80 us later resets the controller through its synchronizer, and the controller's `ready`
output tells the tester when test mode may start. A dip below the trip starts both again. Once
released the cell draws 0.2 to 0.35 uA.

The injector's series-gate nodes have no DC path but a keeper's leakage, so they keep whatever level
the supply's history left them at. The controller refreshes them at every test-mode entry: the
keepers pull them to `vdd` for 16 clocks while the loop switch holds the preamp, then let go while
the loop is still held, and the loop is released one lead period before the first strobe. Until the
reset releases the controller (`por_n`), a small pfet holds the keepers' gate at `vdd`, so the
keepers stay off through power-up. Otherwise they would set the nodes at `vdd` before the bias
arrives, `in` rising to its level would lift them above `vdd`, and their slow leak back through the
keepers would hold `pre` off `in` for a few hundred microseconds after the loop's release.

The `startup` bench runs supply ramps of 1 us, 200 us, 1 ms and 10 ms with the bias ramped along,
and the bias arriving 100 us after a settled supply, and takes the slowest settling. The
`inj_powerup` bench fires code 7 after each of those five cases, after a 10 us dip to 1.0 V and after
the supply is moved from 1.62 to 1.98 V, each time after the reset's release, and compares it with code 7
from the operating point. The CI run above gives these figures (every cell extracted); start-up is
counted from the ramp's end or the bias's arrival.

| Case | Start-up at tt (us) | Worst (us) | Code 7 against `.op` at tt (%) | Worst (%) |
|---|---|---|---|---|
| Ramp of 1 us, bias along | 89 | 119 (ss_hot) | 0.0007 | 0.0097 (ss_cold) |
| Ramp of 200 us, bias along | 65 | 79 (ss_hot) | 0.0005 | 0.0097 (ss_cold) |
| Ramp of 1 ms, bias along | 73 | 132 (ss_cold) | 0.0003 | 0.0100 (ss_cold) |
| Ramp of 10 ms, bias along | 29 | 72 (ss_cold) | 0.0005 | 0.0097 (ss_cold) |
| Bias 100 us after a settled supply | 88 | 119 (ss_hot) | 0.0007 | 0.0097 (ss_cold) |
| 10 us dip to 1.0 V after power-up |  |  | 0.0005 | 0.0097 (ss_cold) |
| Supply moved from 1.62 to 1.98 V |  |  | 0.0004 | 0.0047 (ss_hot) |

Before the reset cell, a 200 us ramp left `in` high for 288 to 1062 us after the ramp, and code 7
fired 200 us after it read 97% low. A supply moved from 1.62 to 1.98 V left code 7 0.9 to 1.1%
low.

The `supply` bench turns ripple on the bench's supply source into the input charge that 1 mV of it
looks like at `smp`, from 10 kHz to 100 MHz. The input device's drain sits under an NMOS cascode
whose gate is filtered to `vss`, so the fold's swing with the supply no longer reaches `in`
through the input device's 840 um of gate-drain overlap. That took the worst figure from 2777 to
about 57 e/mV when the cascode went in. With every cell drawn, the CI run above reads 70 to 116
e/mV at worst, at 5.6 to 6.7 MHz in the shaper's band (63 e/mV at 100 MHz before the last four cells
were drawn), which meets the project's row of 250 everywhere and its goal of 100 at tt, ff_hot and
ff_hot_low, but not the goal at ss_cold (116) and ss_hot (114). Two paths are known: the drawn
injector's plates (design note "Plates lifted at power-up"), and ripple on the shaper's reference,
which the OTA passes to `sh` at its noise gain of 1 + C1/C2 and which a 460 kohm filter resistor
holds down (design note "Gain against swing"). The rest was not traced. The cascode cost the
preamp's loop 13 degrees, and with no strip the loop then kept only 25 degrees. A bypass across the
output cascode and a smaller fold source now give 69.1 degrees at 5 pF and 51.1 at 0 pF at worst (CI run above; design note "An open input").

The preamp is also stable with no strip on `in`, as at wafer test (the tester's test capacitance is
1 pF) or on an unbonded strip: the project row `pm_preamp_open` holds 45 degrees or more at 0 and
1 pF at every corner, and the datasheet plots the margin from 0 to 20 pF.

![preamp phase margin against the strip](doc/img/stability.png)

![supply rejection](doc/img/supply.png)

## Model and tester

`pintail/model.py` is the channel's behavioural model in numpy and scipy, each part written as its
equation: the preamp's charge gain with a finite open-loop gain, its rise and slow settling, the
feedback transistor's weak-inversion law, the CR-RC shaper with its amplifier's pole and output
compression, the buffer's swept transfer and poles, and ENC from the blocks' noise densities
through the model's own transfer. The `model` bench (`pintail/model_bench.py`, decks in
`benches/model/`) runs the preamp, the shaper and the buffer alone at one corner, each loaded by
its next stage, fits every parameter, and compares the model's 1 MIP peak at 10 pF with a run of
the whole channel that it makes itself. It prints `peak_err_pct` for the `model_agreement` row,
`pileup_drop_pct` for the stretch row `pileup` (300 us of 1 MIP hits at 1 MHz), and the fitted
figures. `make model-params` stores the tt fit in `pintail/data/model_tt.json`, and
`python -m pintail.model` (`make model-plots`) draws the model's plots in `doc/img` from it.

`pintail/tester.py` is the production test of one channel from its test-mode record. It fits gain
and offset over the eight codes with the die's measured injected-charge factor, estimates ENC from
the spread of repeated peaks, refers the gain window and the 1500 e limit to the record's test
capacitance through the model, and flags a failing channel with every reason. The record format and
its use are in the datasheet.

## Blocks and ports

| Block | Source | Function |
|---|---|---|
| `preamp` | `xschem/preamp.sch`, `layout/preamp.tcl` | NMOS-input folded cascode, input 840/0.25 under a 140 um NMOS cascode with its gate filtered to vss, Cf 400 fF (cap_mim_m3_1), degenerated source and sink, filtered bias gates, 45 fF of supply compensation on `pre` |
| `fbbias` | `xschem/fbbias.sch`, `layout/fbbias.tcl` | Mf and eight replica units (pfet_01v8 4/0.18), input-level replica with the input's cascode, nA mirror, every bias voltage, and the loop reset switch across Mf (nfet 4/0.15) |
| `shaper` | `xschem/shaper.sch`, `layout/shaper.tcl` | CR differentiator into an integrator on one current-mirror OTA, res_high_po and MIM |
| `buffer` | `xschem/buffer.sch`, `layout/buffer.tcl` | nfet_03v3_nvt source follower with a weak-inversion sink in 10 um fingers |
| `injector` | `xschem/injector.sch`, `layout/injector.tcl` | seven units (1-2-4), each a 36.6 fF MIM in series with an nfet gate capacitor, with fast fire and slow ramps, and keepers that refresh the series-gate nodes at each test-mode entry and stay off until `por_n` rises |
| `por` | `xschem/por.sch`, `layout/por.tcl` | power-on reset: supply trip with hysteresis, bias detection, two timers, and the loop reset driver |
| channel | `spice/channel.spice` | wiring of the six cells |
| controller | `rtl/pintail_testctl.sv` | test-mode sequencer, clocked by the bunch clock |

| Channel port | Direction | Meaning |
|---|---|---|
| `in` | input | strip, and the injector's top plates |
| `out` | output | buffer output, to the bench's sampling switch and 1 pF |
| `ibias` | input | 10 uA bias reference from the bench, into a diode |
| `vinj` | input | injection level, 0.5 V from the bench |
| `inj_en`, `inj_fire0` to `inj_fire2` | input | test mode, and the bits that fire on this strobe |
| `refresh`, `hold` | input | from the controller at test-mode entry: keepers on, and the preamp's loop held |
| `por_n` | output | the reset cell's second release, to the controller's asynchronous reset and the injector's keepers |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

A hit draws its charge out of `in`, so `pre` rises by Q/Cf, `sh` falls and the pulse at `out` is
negative-going. Pulse heights are quoted as magnitudes from the baseline.

## Building and testing

Two commands on a fresh machine do all the set-up:

- `make` netlists the schematics, builds the controller for co-simulation, installs the Python
  environment in `.venv`, draws and extracts the core, and runs the `pulse` bench at tt with its
  figures printed.
- `make test` runs everything that CI runs: the build, the project's own tests (pytest), the
  controller's Icarus benches, `signoff run` on every configuration in `signoff/`, and it prints
  `signoff/pending`.

Other targets: `make layout` writes the GDS of the drawn cells (never committed) and their
pictures in `doc/img`, `make pex` the netlists that the benches simulate, and `make crossings` the
short benches and `linearity` at the crossings of the operating range (24 minutes on 8 cores,
outside CI).
`make datasheet` runs the benches behind the datasheet's plots at every corner and draws them (about
28 minutes, outside CI), `make model-params` refits and stores the model's tt set, and
`make model-plots` draws the model's plots from it.

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice
with XSPICE and d_cosim, xschem, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A PDK in `$PDK_ROOT`, and Python 3 with venv.
`.ci/run` installs what comes from Debian and PyPI and fails at once when one of the others is
missing.

Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, with its reason. While designing, one bench
is run at one corner with `signoff sim signoff/pintail.toml BENCH --corner tt`.

## Open items

`signoff/pending` lists every row that is not met yet and every part of the specification that is
not built yet, and CI prints it. Every part is built and every binding row is met. The one row in
the list is the stretch row `enc_slope`, which is missed at every corner (85.6 e/pF at worst
against 60) and gates nothing, with its reason. The full-scale injection row's two attempts are in
`doc/attempts/inj_fullscale.rst`. Design failures met on the way, with their causes and fixes, are
in `doc/design_notes.rst`, and the review of the plan is in `doc/design_review.rst`.

Some checks were not made. The reset cell's recovery when the bias reference disappears after the
release was not simulated (a leaker then pulls the trip comparator's output low slowly), and
`startup` and `inj_powerup` have no mismatch rows. No probe or bond inductance was put on `in`,
no pulse was run at 0 pF, and no row takes the preamp loop's gain margin. The supply rejection
with every cell drawn (70 to 116 e/mV) meets its row but not the goal of 100 e/mV at ss_cold and
ss_hot, and its paths beyond the injector's plates and the shaper's reference were not traced. The worst
mismatch sample of `leakage_50na_mm` (3.93% at tt sample 7, against about 1.9% for the other nine)
comes from a drifting start: in that sample's 50 nA run the operating point needed gmin stepping,
and `pre` then rises by 7 mV over the 150 ns run (0.3 mV before the charge), which moves the
measure's baseline. The cause of the drift was not looked into. The model's stored tt set
(`pintail/data/model_tt.json`, from 7fbfd86) was not refitted; the `model` bench refits it at every
corner in CI, and its rows are met. The datasheet's plots other than the margin against the strip
and the power split still come from the datasheet run at 31700bf, before the last four cells were
drawn, and `make datasheet` was not run again. The injector is the second largest cell, and its
switch rows could be packed closer.

None of the project's own test cases is a listed miss now. The one that was, a near-zero ENC from
the noiseless transistor record, passes with the record taken again from the drawn channel (28 e,
against 223 e from the record of 58cdd24, whose code-0 sample after code 7 still carried 1.8 mV of
the plates' return tail).

## Run time

Magic extracts one device per finger, 629 devices for the preamp alone. Right after the first
extraction, one `pulse` run at tt (three detector capacitances in parallel) took 39 s of wall time
and 106 s of CPU against 5 s and 13 s on the schematic, and one `testmode` run at tt took 10.5
minutes against 2.5 minutes. That projected the whole of CI well past 30 minutes, so `pintail.pex`
merges the fingers: the same `pulse` run then took 9 s (19 s of CPU) with figures equal within
0.01%, and `testmode` 2.6 minutes.

When the shaper was first drawn and extracted (commit 0a30a37), one `pulse` run at tt took 26 s
and one `testmode` run at tt 291 s, with four other simulations sharing the machine. With all four
new cells extracted, `testmode` at tt took 496 s (commit bbc8160, three other simulations running).

The whole of `.ci/run` took 1408 s of wall time on this machine's 8 cores at commit 3a7dedb, from a
clean clone with an empty HOME, within the 30 minutes that CI aims at. `signoff run
signoff/pintail.toml` spent 727 s on its spec check (it runs the benches in parallel) and 533 s on
its five planted faults, which run side by side. The ENC fault reruns the `model` bench at all five
corners. `signoff run signoff/core.toml` took under a minute with DRC, LVS, the six cell rows and
the two layout faults. The wall time of each run in that spec check, with every core busy, was
(from the times of the run folders' files; a bench's mismatch samples and detector capacitances
are runs of their own):

| Bench | Each run (s) |
|---|---|
| `testmode` | 195 to 226 |
| `inj_powerup` | 180 to 208 |
| `model` | 99 to 125 |
| `injection` | 41 to 73 |
| `linearity` | 32 to 63 |
| `por` | 25 to 31 |
| `startup` | 25 to 29 |
| `noise` | 18 to 23 |
| `leakage`, `pulse`, `supply`, `stability`, `power`, `pm_replica` | 17 or less |
| `ctl_flow` | 105 (one run) |

The CI run at cabc2ae, with the earlier shaper and buffer, took 2875 s, with `testmode` at
778 to 886 s a corner and every other bench two to three times as long as here. What else the
machine was running then was not recorded, and the difference was not looked into. A 2-core
machine has not run the whole of CI yet.
