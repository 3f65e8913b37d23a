# putty-rail

putty-rail is a capacitor-less low-dropout regulator in SKY130 for an image-sensor chip. It makes
the 1.5 V readout supply from the 1.8 V rail (1.65-1.95 V in), for loads of 10 uA to 3 mA, with at
most 150 mV of dropout. Its quiescent current is tens of microamps at 27 C and 1.8 V. Hot, or on
fast silicon at 1.95 V, the ceiling shunt sinks the pass array's leakage at light load, which
reaches milliamps. The loop is a flipped voltage
follower (FVF) whose set and bias devices are driven by a gain-boost error amplifier. The
amplifier is supplied from the regulator's own output through an RC filter, and its diode loads
sit in parallel with a cross-coupled pair at a ratio of 3/4, so it gains without latching; two
sinks of about 50 nA on its outputs empty them after a power-down, so that a restart is as quick
as a start from cold. The technique follows "A Fully Integrated LDO With 50-mV Dropout for Power Efficiency Optimization"
(Ma, Lu, Li, IEEE TCAS-II, 2020), sections II and III.

The FVF's high-impedance node VB is shunted to the input by 4.2 kOhm and 35 pF, which sets the
loop's zero and lets VB and the pass gate ride on the supply ripple. The super source follower
that drives the pass gate takes load-following current from two slices of the pass array. A
CTEU at VB, a PMOS deep in weak inversion whose gate is coupled from the output and whose current
is mirrored 1:16 into VB, pulls VB down in proportion to the exponential of a dip. Two output
shunts in the core sink from the output where the pass alone cannot hold it: one at VB's ceiling,
on fast silicon when hot at light load, and one that fires on a fast rise of the output when the
load is released. The control core is drawn with a klayout.db script and simulated extracted.

## 1. Block diagram

The regulator is built from the blocks below, one SPICE subcircuit a file in `ip/`.

```
 VIN ──┬─────────────┬──────────────────────────────┐
       │             │                              │ pr_pass, pfet_01v8, 166 cells + 2 slices
 IBIAS─pr_bias─NB,PB─pr_ssf: VB ─► M10 ─ VG ───────►┤gate            drain├──► VOUT ─┬─ COUT 100 pF
       │             │  M11 shunt (XD-XG), CX 40 pF │  slices: SLICE, pull-up on VG   │
       │             ▲ VB ── RZ 4.2 kOhm ── CZ 35 pF ── VIN                           │ VSNS
       │  pr_fvf: M8 (VSNS→VB, gate VSET); MB4A (VBN) + CTEU sink MES (EN) at VB;     │
       │          M7 (VDDEA, gate VC) → MB5 → VBN; CTEU ME (VDDEA, gate GE) → MEN    │
       │             ▲ GE ── RE 500 kOhm ── GB (MEB diode); GE ◄── CE 1 pF ──────────┤
       │             ▲ VSET       ▲ VC ◄──────── CC 4 pF ────────────────────────────┤
       │  pr_ea: lvt pair (VFB, VREF), diode loads ‖ cross-coupled pair;              │
       │         supply VDDEA ◄── pr_filt: RF 11 kOhm from VSNS, CF 100 pF ◄──────────┤
       │             ▲ VFB                                                            │
       │  pr_ceiling: detector on M8's Vsd (VB against VSNS) ─► NSH (2.5 pF) ─► shunt ─►┤ VOUT
       │  pr_release: replicas of M8 against a 5 us hold ─► mirrors ─► shunt ──────────►┤ VOUT
       └── VREF 0.75 V          pr_fb: res_high_po divider, VSNS/2, lead CFF 0.13 pF ◄┘
```

The core (`pr_core`) holds the amplifier, the follower, the FVF stage, the bias and the two
shunts: `pr_ceiling` holds M8's drain-source voltage at about 0.3 V by sinking from the output
where the pass leaks more than the load takes, and `pr_release` compares two replicas of M8, one
held by a 5 us RC, and drives an NMOS shunt at the output through three mirrors when M8's
current rises fast. While the shunt fires, a small device lifts the hold, so that a firing that
lasts raises its own threshold and ends. The core is the drawn block, with the replicas of M8 in M8's own row. The pass array, filter, divider, resistors and
MIM capacitors sit beside it in `pr_reg`, and `pr_ldo` is `pr_reg` with the pass gate, the
follower's XD-XG join and the shunts' drains (VSH, VOC) to the output closed.

The pins of `pr_ldo` are listed in the table below.

| Pin   | Function |
|-------|----------|
| VIN   | supply, 1.65-1.95 V |
| VSS   | ground and substrate |
| VOUT  | output (force), up to 3 mA |
| VSNS  | sense, joined to VOUT at the load |
| VREF  | 0.75 V reference, through 10 kOhm, to MOS gates only |
| IBIAS | 1 uA sunk into a diode-connected NMOS; must flow from the start of the VIN ramp; without it the output rises toward VIN |

## 2. Results

The table below is written by `doc/datasheet_table.py` from the spec/values.csv of
`signoff run signoff/ldo.toml` and `signoff run signoff/core.toml`, both on 2026-12-25 in a
checkout of this revision; `doc/datasheet.md` cites the same runs (its section 5 gives every row
per corner). The control core is simulated from its extracted layout (capacitance only); the pass
array, filter and divider are schematics, which is why the sign-off labels every row "on the
schematic". The regulator's run ended in SIGNOFF OPEN; every unmet row stands in `signoff/pending`
with its reason.

<!-- summary: generated by doc/datasheet_table.py; do not edit -->
Values from signoff run signoff/ldo.toml and signoff/core.toml, 2026-12-25 (SIGNOFF OPEN and SIGNOFF PASS). Worst is the row's worst value over every corner, load,
supply and sample, and Where the run that gave it.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output voltage at 1 mA, typical corner | 1.485-1.515 V | 1.5 V | tt | met |
| Output voltage at 1 mA, every corner | 1.455-1.545 V | 1.517 V | ff_hot | met |
| Output voltage at 1 mA over the fixed-seed mismatch run (amplifier offset, divider match) | 1.455-1.545 V | 1.483 V | tt sample 15 | met |
| DC load regulation, 10 uA to 3 mA | at most 6 mV | 5.066 mV | ss_cold | met |
| Output change from 1.8 V to 1.65 V input at 3 mA | at most 15 mV | 2.979 mV | ss_cold | met |
| Undershoot, 10 uA to 3 mA in 100 ns | at most 250 mV | 318.9 mV | ss_hot | missed |
| Settling to 5 mV after the 10 uA to 3 mA step, from the edge's start | at most 1 us | 2.79 us | ss_hot | missed |
| Loop phase margin, worst over every unity-gain crossing, 10 uA to 3 mA | at least 45 deg | 56.11 deg | tt iload=0.0001 | met |
| DC loop gain at 3 mA and 1.65 V input | at least 30 dB | 35.81 dB | ss_cold iload=0.003 vdd=1.65 | met |
| Phase margin of the super source follower's local loop, driving the pass array | at least 45 deg | 75.65 deg | tt iload=0.003 | met |
| Input-referred hysteresis of the gain-boost stage over the fixed-seed mismatch run | at most 0.1 mV | 1.55e-04 mV | ss_cold sample 20 | met |
| PSR at DC, 3 mA, 1.8 V input | at least 40 dB | 33.33 dB | ff_hot iload=0.003 vdd=1.8 | missed |
| PSR at 100 kHz, 3 mA, 1.8 V input | at least 25 dB | 25.8 dB | ff_hot iload=0.003 vdd=1.8 | met |
| From the start of a 10 us input ramp to within 1 % of the final output | at most 20 us | 18.51 us | ss_cold iload=0.003 | met |
| Highest output during the start-up ramp | at most 1.6 V | 1.528 V | ff_hot iload=0.003 | met |
| Quiescent current at 10 uA load | at most 40 uA | 28.22 uA | tt | met |
| Model's load-step undershoot against the transistors, same corner | at most 15 % | 9.626 % | ss_cold | met |
| PSR at 10 kHz, 3 mA, 1.8 V input (stretch) | at least 40 dB | 33.58 dB | ff_hot iload=0.003 vdd=1.8 | missed |
| Quiescent current at 10 uA load, typical corner (stretch) | at most 20 uA | 28.22 uA | tt | missed |
| Output voltage at 1 mA on slow silicon at 1.95 V input | 1.455-1.545 V | 1.494 V | ss_cold vdd=1.95 | met |
| Loop phase margin on slow silicon at 1.95 V input, 10 uA to 3 mA | at least 45 deg | 48.39 deg | ss_hot iload=0.0003 vdd=1.95 | met |
| Undershoot on slow silicon at 1.95 V input | at most 250 mV | 265.5 mV | ss_cold vdd=1.95 | missed |
| Settling to 5 mV on slow silicon at 1.95 V input | at most 1 us | 2.348 us | ss_hot vdd=1.95 | missed |
| Start-up time on slow silicon at 1.95 V input | at most 20 us | 14.33 us | ss_cold iload=0.003 vdd=1.95 | met |
| Highest start-up output on slow silicon at 1.95 V input | at most 1.6 V | 1.515 V | ss_hot iload=1e-05 vdd=1.95 | met |
| Start-up time from a 25 us input ramp, cold slow silicon at 10 uA | at most 45 us | 39.29 us | ss_cold iload=1e-05 ramp=2.5e-05 | met |
| Output peak to peak over the last 5 us of the 25 us ramp's run (86 us), cold slow silicon at 10 uA | at most 1 mV | 0.006173 mV | ss_cold iload=1e-05 ramp=2.5e-05 | met |
| Start-up time from a 10 us input ramp after 200 us off, cold slow silicon at 3 mA | at most 20 us | 18.29 us | ss_cold iload=0.003 | met |
| DC load regulation, 10 uA to 3 mA, typical silicon at 85 C and 1.8 V input | at most 6 mV | 4.306 mV | tt temp=85 vdd=1.8 | met |
| Output at 10 uA, typical silicon at 85 C and 1.8 V input | 1.455-1.545 V | 1.507 V | tt temp=85 vdd=1.8 | met |
| Highest output from the step's minimum to the end of the release, 10 uA to 3 mA and back | at most 1.6 V | 1.645 V | ff_hot | missed |
| Highest input current over the step, 10 uA to 3 mA and back | at most 6 mA | 5.793 mA | ff_hot | met |
| Highest output from the step's minimum to the end of the release on slow silicon at 1.95 V input | at most 1.6 V | 1.61 V | ss_hot vdd=1.95 | missed |
| Highest input current over the step on slow silicon at 1.95 V input | at most 6 mA | 5.096 mA | ss_cold vdd=1.95 | met |
| Input-referred hysteresis of the gain-boost stage, four mismatch samples at tt | at most 0.1 mV | 4.25e-05 mV | tt sample 3 | met |
| Undershoot of the fitted Verilog-A model, 10 uA to 3 mA in 100 ns | at most 250 mV | 299.7 mV | ss_hot | missed |
| Output voltage at 1 mA with the extracted core, every corner of this configuration | 1.455-1.545 V | 1.517 V | ff_hot | met |
<!-- end of generated summary -->

The rows after the specification's are the project's own: on slow silicon at the high supply and
on typical silicon at 85 C, which the specification's corners do not reach; start-up from a 25 us
ramp and after a power-down of 200 us; the step's peaks and input current, which hold the output
under the specification's 1.6 V ceiling through the release as well; a short latch run for the
planted fault on the amplifier's ratio; the fitted model's own undershoot, held to the
specification's 250 mV; and the output with the extracted core in the core's own configuration.
The start-up rows, the specification's and these, are run with a resistive load, 1.5 V over the
load current; with a constant 3 mA load, cold slow silicon at 1.65 V takes longer than 20 us to
start (the datasheet, section 3).

The phase margin and the DC loop gain are judged at the worse of two breaks of one regulator, at
the pass gate and at the sense wire, one excited per run, with every local loop closed; each
break's own figures are printed beside them, with Vds - Vdsat of M8, the VB sinks and M10.

The drawn core has its own sign-off, `signoff run signoff/core.toml`, on the same day. It ended
in SIGNOFF PASS: no DRC violation in KLayout's deck or Magic's full rules, an LVS match of 176
devices and 24 ports, 1147 fF of extracted wiring, and the output with the extracted core at
1.4912-1.5174 V over tt, ss_cold and ff_hot (row function_core). The core is 267.59 x 73.60 um
(19,695 um2), in two tiers of blocks about a bus; doc/layout.png shows it.

Three planted faults run with the sign-offs, each as a patch on a copy of the project. They are
listed in the table below, with what caught each in the runs named above.

| Fault | Slip | Caught by |
|-------|------|-----------|
| beta_above_one | cross-coupled pair drawn and written with five fingers against the loads' four (beta 1.25) | no_latch_short: 11.5-13.4 mV of hysteresis over its four samples at tt |
| cteu_bias_short | the CTEU's bias resistor RE drawn a tenth as long (50 um for 500 um) | the model's own undershoot, fitted on the patched netlist: 622 mV at tt against its goal of 425 mV and 272 mV without the patch (tests/model_goal.py, core extracted) |
| slice_copy_gate_on_nb | the follower's load-following sink has its gate drawn onto the NB track | lvs of pr_core |

Design failures met on the way are in `doc/notes.md`, the review findings with the test or run
that covers each are in `doc/design_review.rst`, and the crossing runs are in
`doc/crossings.md`. The small-signal model against the transistors' loop gain at tt is
`doc/model_loop.png`. The datasheet, `doc/datasheet.md`, gives every row per corner, the main
curves, the output-noise estimate and the Verilog-A model, `model/pr_ldo.va`, whose parameters
`model/fit.py` fits from block simulations at each corner.

## 3. Use

The test command runs the measurement scripts' tests, builds the core's GDS, then runs
`signoff run` on every configuration in `signoff/`, whole:

    make check

The other targets are listed in the table below.

| Target | Does |
|--------|------|
| `make characterise` | every bench at the typical corner; exits non-zero while a typical-corner row is missed |
| `make bench BENCH=loop CORNER=ss_cold` | one bench at one corner while working |
| `make gds` | build/gds/pr_core.gds from layout/pr_core.py |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI |
| `make model` | build/model/pr_ldo.osdi from model/pr_ldo.va, by OpenVAF |
| `make curves` | the datasheet's curves, doc/curve_*.png, from fresh `signoff sim` runs |
| `make layout-png`, `make model-png` | the committed plots, from their generators |

## 4. Tools

The project needs ngspice and `signoff`, the sign-off command installed on the machine
(`signoff help`), with the SKY130 kit under PDK_ROOT. The drawn core needs KLayout's Python
module (the interpreter named by PYTHON_EXE), and its checks need KLayout, Magic and Netgen.
OpenVAF compiles the Verilog-A model; like `signoff`, it comes with the machine, and `.ci/run`
stops if it is missing. Python 3 with numpy and pytest runs the measurement scripts, and
matplotlib draws the plots. `.ci/run` installs what else is missing. Only a run whose last line is SIGNOFF PASS is signed
off; SIGNOFF OPEN, PARTIAL or FAIL is not.

`.ci/run` passed on this machine (8 cores) in a fresh clone with an empty HOME and shared/ beside
it, on 2026-12-25, in 662 s (`make check` 653 s): the tests 34 s, the core's sign-off checks 38 s,
the regulator's rows 427 s and its two planted faults 161 s. That is within the project's budget
of 30 minutes. An earlier run on the same day, of the revision before the start-up rows named
their load, took 1979 s over the same rows; what made it three times slower was not
found. The 662 s run was of the revision just before this section gave its time; no check reads
the README.

## 5. Layout of the repository

| Folder | Contents |
|--------|----------|
| ip/ | one subcircuit a file: pr_pass, pr_ssf, pr_fvf, pr_ea, pr_bias, pr_ceiling, pr_release, pr_filt, pr_fb, pr_core, pr_reg, pr_ldo |
| benches/ | ngspice decks, one a bench, the Python scripts that measure their output, and the crossing-run configuration |
| layout/ | the klayout.db script that draws pr_core, its primitives, and the PNG renderer |
| model/ | the small-signal model of the loops, its extraction from an operating point and its plot; the Verilog-A model and its fit |
| tests/ | pytest tests of the measurement scripts; tests/cases/ holds their inputs and generators |
| tests/faults/ | planted faults, each a patch that the sign-off applies to a copy |
| signoff/ | ldo.toml, core.toml, their locked limits, the regulator's shared cell list (parts/), and pending |
| doc/ | the datasheet and its generators, design notes, the review table, crossing runs, attempt records, plots |
