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
   injector, 3-bit MIM   fbbias: replica of Mf, level shift, nA mirror, all bias voltages
        ^
   pintail_testctl (SystemVerilog) <-- bunch clock 40 MHz, test_en, period
```

## Results

The figures below come from one `signoff run` of each configuration, made by `.ci/run` on a clean
clone of this repository at commit {{COMMIT}} on {{DATE}} (8 cores). The preamp and the feedback
bias are drawn, and every analog row is simulated with their extracted netlists (Magic,
capacitance only, written by `make pex`); the shaper, buffer and injector are still simulated from
their schematics, with junction areas and estimated wire loads. `signoff` labels such a run "on the
schematic", because part of the channel is not drawn yet. The source column says "extracted core"
for these rows. No figure comes from the model, which is not built yet. The tt column gives the
value at the typical corner (two values where the row is taken at two detector capacitances, 5 and
20 pF). "Worst" is the value nearest to or furthest past its limit over the five corners (tt,
ss_cold, ss_hot, ff_hot and ff_hot_low) or over the ten mismatch samples at tt.
`vfb_min`, `stray_pulse`, `preamp_resistor_noise` and `ctl_reset_idle` are the project's own rows,
and `preamp_charge_gain` and `fbbias_vfb` are the rows on each drawn cell alone
(`signoff/core.toml`); the rest are the specification's.

{{TABLE}}

The ENC is a `.noise` estimate at the sampling capacitor with the injector off, divided by the
simulated peak per electron. ngspice's devices are silent in transient, so no figure here includes
noise in a pulse. The stretch slope row is missed at every corner. The controller's setup and hold
slacks are taken at the kit's ss 100 C 1.60 V and ff -40 C 1.95 V Liberty with a 5% derate on
cells and nets.

The short benches were also run at 36 crossings of the operating range (`make crossings`, outside
CI); the figures and the misses are in `doc/crossings.rst`.

## Drawn core

The preamp and the feedback bias are drawn by one Magic Tcl script each (`layout/preamp.tcl`,
`layout/fbbias.tcl`) from the kit's device generators. Both pass Magic's and KLayout's DRC with no
error and match their schematics in LVS (`signoff run signoff/core.toml`).

| Cell | Area | Matching |
|---|---|---|
| `preamp` | {{PREAMP_AREA}} um2 | input device in eight rows of 42 fingers with dummy fingers at the row ends; M2's 72 fingers, their degeneration resistors and the local diode in one array; M4 with its resistors and diode likewise |
| `fbbias` | {{FBBIAS_AREA}} um2 | Mf and its eight replica units in a 3 x 3 common centroid, Mf in the centre, each in its own well island (Mf's on `in`, the units' on `vrep`), inside a ring of 16 dummies |

![preamp layout](doc/img/preamp.png)
![fbbias layout](doc/img/fbbias.png)

The cells are simulated from `build/pex/CELL.spice`. `make pex` takes Magic's extraction from
`signoff extract` and `pintail.pex` rewrites it: every fixed-width high-po resistor, which the
extraction names `res_high_po_0p35` and which is silent in `.noise`, goes back to `res_high_po`
with its w and l, and the fingers of each device are merged into one instance with the width
summed and `nf` set to the finger count. The planted layout fault `mf_well_vdd` (Mf's well on vdd)
is caught by LVS.

## Blocks and ports

| Block | Source | Function |
|---|---|---|
| `preamp` | `xschem/preamp.sch`, `layout/preamp.tcl` | NMOS-input folded cascode, input 840/0.25, Cf 400 fF (cap_mim_m3_1), degenerated source and sink, filtered bias gates |
| `fbbias` | `xschem/fbbias.sch`, `layout/fbbias.tcl` | Mf and eight replica units (pfet_01v8 4/0.18), input-level replica, nA mirror, every bias voltage |
| `shaper` | `xschem/shaper.sch` | CR differentiator into an integrator on one current-mirror OTA, res_high_po and MIM |
| `buffer` | `xschem/buffer.sch` | nfet_03v3_nvt source follower with a weak-inversion sink |
| `injector` | `xschem/injector.sch` | seven units (1-2-4), each a 36.6 fF MIM in series with an nfet gate capacitor, with fast fire and slow ramps |
| channel | `spice/channel.spice` | wiring of the five cells |
| controller | `rtl/pintail_testctl.sv` | test-mode sequencer, clocked by the bunch clock |

| Channel port | Direction | Meaning |
|---|---|---|
| `in` | input | strip, and the injector's top plates |
| `out` | output | buffer output, to the bench's sampling switch and 1 pF |
| `ibias` | input | 10 uA bias reference from the bench, into a diode |
| `vinj` | input | injection level, 0.5 V from the bench |
| `inj_en`, `inj_fire0` to `inj_fire2` | input | test mode, and the bits that fire on this strobe |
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
short benches at the crossings of the operating range (about 40 minutes on 8 cores, outside CI).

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
not built yet, and CI prints it: the model and its agreement row, the tester, the circuit and
logic faults, and the datasheet. The full-scale injection row and its attempts are in
`doc/attempts/inj_fullscale.rst`. Design failures met on the way, with their causes and fixes, are
in `doc/design_notes.rst`, and the review of the plan is in `doc/design_review.rst`.

## Run time

Magic extracts one device per finger, 629 devices for the preamp alone. Right after the first
extraction, one `pulse` run at tt (three detector capacitances in parallel) took 39 s of wall time
and 106 s of CPU against 5 s and 13 s on the schematic, and one `testmode` run at tt took 10.5
minutes against 2.5 minutes. That projected the whole of CI well past 30 minutes, so `pintail.pex`
merges the fingers: the same `pulse` run then took 9 s (19 s of CPU) with figures equal within
0.01%, and `testmode` 2.6 minutes.

{{CITIME}}
