# putty-rail: capacitor-less LDO regulator, 1.5 V, 3 mA, SKY130

Datasheet of the IP as it stands. Every figure names the run that made it, and says whether it
comes from the model, the schematic or the extracted layout.

## 1. Description

putty-rail is a low-dropout regulator for an image-sensor chip in SKY130. It makes a 1.5 V
supply from the 1.8 V rail (1.65-1.95 V in) for loads of 10 uA to 3 mA, with at most 150 mV of
dropout, and needs no capacitor off the chip: its 100 pF output capacitor is MIM on the die. Its
quiescent current is tens of microamps at 27 C and 1.8 V. Hot, or on fast silicon at 1.95 V, the
ceiling shunt sinks the pass array's leakage at light load, which reaches milliamps.

The loop is a flipped voltage follower (FVF). A gain-boost error amplifier drives both the FVF's
set device (M8) and its bias device (through M7 and the MB4 mirror); it is supplied from the
regulator's own output through an RC filter, and its diode loads sit in parallel with a
cross-coupled pair at a ratio of 3/4, so that it gains without latching. A super source follower
drives the gate of the pass array, taking current that follows the load from two slices of the
array. A CTEU, a weakly biased PMOS in the amplifier's supply whose gate is coupled from the
output, sinks current at VB in proportion to a dip of the output. The technique follows "A Fully
Integrated LDO With 50-mV Dropout for Power Efficiency Optimization" (Ma, Lu, Li, IEEE TCAS-II,
2020), sections II and III.

Two output shunts sink from the output where the pass alone cannot hold it. The ceiling shunt
holds M8's drain-source voltage at about 0.3 V: where the pass leaks more than the load takes
(fast silicon when hot, at light load), VB reaches its ceiling and the shunt takes the excess.
The release shunt compares two replicas of M8, one held by a 5 us RC, and when M8's current
rises fast, as it does when the load is released, it drives an NMOS shunt at the output through
three mirrors. While it fires, a small device lifts the hold, so that a firing that lasts
raises its own threshold and ends.

The IP holds no logic: there is no digital block, no synthesis and no place-and-route flow.

## 2. Pins

| Pin | Direction | Function |
|-----|-----------|----------|
| VIN | supply | input, 1.65-1.95 V |
| VSS | ground | ground and substrate |
| VOUT | output | force: the pass array's drain and COUT, up to 3 mA |
| VSNS | input | sense: joined to VOUT at the load |
| VREF | input | 0.75 V reference, through 10 kOhm; drives MOS gates only |
| IBIAS | input | 1 uA sunk into a diode-connected NMOS; must flow from the start of the VIN ramp; without it the output rises toward VIN |

## 3. Operating range

| Quantity | Range |
|----------|-------|
| Input voltage | 1.65-1.95 V |
| Output voltage | 1.5 V (twice VREF) |
| Load current | 10 uA to 3 mA |
| Temperature | -20 to 85 C |
| Process | SKY130 tt, ss and ff, with resistors and capacitors high against slow devices and low against fast ones |

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (1.65 V, -20 C), ss_hot (1.65 V,
85 C), ff_cold (1.95 V, -20 C) and ff_hot (1.95 V, 85 C). The project adds slow silicon at
1.95 V for the output, margin, step and start-up.

## 4. Block diagram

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

The control core, pr_core (amplifier, follower, FVF stage, bias and both output shunts), is
drawn and simulated from its extracted layout. The pass array, the filter, the divider and the MIM capacitors beside
it are schematics in every figure below.

## 5. Electrical characteristics

The table is written by doc/datasheet_table.py from the spec/values.csv of the last sign-off
runs, `signoff run signoff/ldo.toml` (SIGNOFF OPEN) and `signoff run signoff/core.toml` (SIGNOFF
PASS), both on 2026-12-23 in a checkout of this revision. Both simulate the control core from its
extracted layout (capacitance only); the pass array, the filter, the divider and the capacitors
are schematics, which is why the sign-off's own table labels the rows "on the schematic". The
rows at tt, ss_cold and ff_hot of the last line come from the core's configuration; every other
row from the regulator's.

<!-- rows: generated by doc/datasheet_table.py; do not edit -->
Values from signoff run signoff/ldo.toml and signoff/core.toml, 2026-12-23 (SIGNOFF OPEN and SIGNOFF PASS). Each cell is the row's worst value at that corner over its
loads, supplies and samples; a cell marked * misses the row's limit, '-' means
the row is not run at that corner, and 'no value' that a run there gave no figure;
a value beside it is the worst of that corner's other runs.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Output voltage at 1 mA, typical corner | 1.485-1.515 V | 1.499 | - | - | - | - | extracted core |
| Output voltage at 1 mA, every corner | 1.455-1.545 V | 1.499 | 1.491 | 1.497 | 1.501 | 1.521 | extracted core |
| Output voltage at 1 mA over the fixed-seed mismatch run (amplifier offset, divider match) | 1.455-1.545 V | 1.473 | - | - | - | - | extracted core |
| DC load regulation, 10 uA to 3 mA | at most 6 mV | 4.54 | 6.343 * | 4.945 | 4.384 | 269.8 * | extracted core |
| Output change from 1.8 V to 1.65 V input at 3 mA | at most 15 mV | 1.379 | 4.071 | 1.316 | 1.544 | 1.991 | extracted core |
| Undershoot, 10 uA to 3 mA in 100 ns | at most 250 mV | 335.3 * | 322.1 * | 370.3 * | 291.6 * | 382.3 * | extracted core |
| Settling to 5 mV after the 10 uA to 3 mA step, from the edge's start | at most 1 us | 2.381 * | 2.412 * | 3.072 * | 1.863 * | 3.293 * | extracted core |
| Loop phase margin, worst over every unity-gain crossing, 10 uA to 3 mA | at least 45 deg | 51.88 | 49.28 | 50.09 | 58.82 | 73.86 | extracted core |
| DC loop gain at 3 mA and 1.65 V input | at least 30 dB | 51.87 | 31.22 | 53.49 | 48.92 | 47.37 | extracted core |
| Phase margin of the super source follower's local loop, driving the pass array | at least 45 deg | 78.25 | 75.2 | 78.98 | 79.01 | 84.4 | extracted core |
| Input-referred hysteresis of the gain-boost stage over the fixed-seed mismatch run | at most 0.1 mV | 6.44e-10 | 4.13e-10 | 5.61e-10 | 5.41e-10 | 6.80e-10 | extracted core |
| PSR at DC, 3 mA, 1.8 V input | at least 40 dB | 40.97 | 41.12 | 41.25 | 40.18 | 36.56 * | extracted core |
| PSR at 100 kHz, 3 mA, 1.8 V input | at least 25 dB | 29.95 | 31.59 | 30.37 | 29.09 | 26.31 | extracted core |
| From the start of a 10 us input ramp to within 1 % of the final output | at most 20 us | 11.82 | 18.32 | 12.91 | 10.8 | 9.36, no value * | extracted core |
| Highest output during the start-up ramp | at most 1.6 V | 1.513 | 1.525 | 1.51 | 1.516 | 1.518, no value * | extracted core |
| Quiescent current at 10 uA load | at most 40 uA | 20.72 | - | - | - | - | extracted core |
| Model's load-step undershoot against the transistors, same corner | at most 15 % | 4.445 | 11.95 | 4.02 | 5.165 | 4.341 | model against extracted core |
| PSR at 10 kHz, 3 mA, 1.8 V input (stretch) | at least 40 dB | 40.51 | 40.77 | 40.79 | 39.72 * | 36.21 * | extracted core |
| Quiescent current at 10 uA load, typical corner (stretch) | at most 20 uA | 20.72 * | - | - | - | - | extracted core |
| Output voltage at 1 mA on slow silicon at 1.95 V input | 1.455-1.545 V | - | 1.494 | 1.5 | - | - | extracted core |
| Loop phase margin on slow silicon at 1.95 V input, 10 uA to 3 mA | at least 45 deg | - | 38.25 * | 38.82 * | - | - | extracted core |
| Undershoot on slow silicon at 1.95 V input | at most 250 mV | - | 283.4 * | 364.5 * | - | - | extracted core |
| Settling to 5 mV on slow silicon at 1.95 V input | at most 1 us | - | 2.495 * | 3.093 * | - | - | extracted core |
| Start-up time on slow silicon at 1.95 V input | at most 20 us | - | 14.49 | 11.42 | - | - | extracted core |
| Highest start-up output on slow silicon at 1.95 V input | at most 1.6 V | - | 1.521 | 1.522 | - | - | extracted core |
| Highest output from the step's minimum to the end of the release, 10 uA to 3 mA and back | at most 1.6 V | 1.789 * | 1.647 * | 1.648 * | 1.769 * | 1.893 * | extracted core |
| Highest input current over the step, 10 uA to 3 mA and back | at most 6 mA | 3.689 | 3.201 | 4.274 | 3.42 | 3.536 | extracted core |
| Highest output from the step's minimum to the end of the release on slow silicon at 1.95 V input | at most 1.6 V | - | 1.911 * | 1.935 * | - | - | extracted core |
| Highest input current over the step on slow silicon at 1.95 V input | at most 6 mA | - | 3.956 | 4.679 | - | - | extracted core |
| Undershoot of the fitted Verilog-A model, 10 uA to 3 mA in 100 ns | at most 250 mV | 320.4 * | 283.6 * | 355.4 * | 276.5 * | 365.7 * | model |
| Output voltage at 1 mA with the extracted core, every corner of this configuration | 1.455-1.545 V | 1.499 | 1.491 | - | - | 1.521 | extracted core |
<!-- end of generated rows -->

## 6. Typical curves

Each curve is drawn by doc/curves.py (`make curves`) from fresh `signoff sim` runs of the
sign-off's benches, with the core extracted; the footer of each plot names its benches, corners
and date.

![Load step](curve_step.png)

The load step of the load-step bench: 10 uA to 3 mA and back with 100 ns edges, at tt, ss_cold
and ff_hot (`make curves` on 2026-12-23: `signoff sim signoff/ldo.toml load_step` at each corner's own supply, core extracted: undershoot 335 mV, settling 2.38 us and step peak 1.789 V at tt; 322 mV, 2.41 us and 1.647 V at ss_cold; 382 mV, 3.29 us and 1.893 V at ff_hot. At ff_hot the output starts from about 1.78 V at 10 uA, the VG ceiling of section 8, so its step is not a regulated one; on the release the output rises above 1.6 V at every corner, the step_peak row of section 8).

![Loop gain](curve_loop.png)

Loop gain and phase at the pass-gate break at tt, for loads of 10 uA, 100 uA, 1 mA and 3 mA
(`make curves` on 2026-12-23: `signoff sim signoff/ldo.toml loop --corner tt` at 1.8 V, core extracted. DC loop gain 51-54 dB; margin at the gate break 63 deg at 10 uA (0.63 MHz), 52 deg at 100 uA, 54 deg at 1 mA and 57 deg at 3 mA (10.6 MHz); the sign-off judges the worse of the gate and VSNS breaks).

![PSR](curve_psr.png)

Supply rejection at 3 mA and 1.8 V at tt, ss_cold and ff_hot (`make curves` on 2026-12-23: `signoff sim signoff/ldo.toml psr` at each corner's own supply with the load at 3 mA, core extracted. The rows judge PSR at 1.8 V; the ss_cold and ff_hot curves here are at 1.65 V and 1.95 V).

![Start-up](curve_startup.png)

The output during the 10 us input ramp at tt, with 10 uA and 3 mA loads (`make curves` on 2026-12-23: `signoff sim signoff/ldo.toml startup --corner tt`, a resistive load of 1.5 V over the load current, core extracted. The output is within 1 % of its final value 10.3-11.8 us after the ramp's start, at most 1.513 V on the way).

## 7. Estimates

These figures are not rows of the specification; they are estimates, with their basis.

| Quantity | Estimate | Basis |
|----------|----------|-------|
| Output noise, 10 Hz to 100 kHz, 1 mA, tt | 64 uVrms | .noise of the regulator, `signoff sim signoff/ldo.toml noise --corner tt`, 2026-12-23, core extracted; the reference and bias sources are noiseless |
| Output noise density at 10 kHz, 1 mA, tt | 200 nV/sqrt(Hz) | the same run |
| Share of that noise from the regulator's resistors | 44 % | the same run, of the design before the CTEU: the divider's, RF's, RZ's and RT's thermal noise, integrated over the band |
| Gain from a noise of the reference at VREF to VOUT | 1.98 | the same run (onoise over inoise at low frequency): a reference's own noise appears at the output about twice over |
| Dropout | 150 mV at 3 mA | the rows at 1.65 V input (line and load regulation, DC loop gain) hold the output at 1.5 V from 1.65 V at every corner in the run of section 5; the least input at which it still regulates was not searched |
| MIM capacitor area | 0.130 mm2 of plates | sum of the capacitors' plates in the netlists: COUT 80 x 625 um2, CF 80 x 625, CZ 28 x 625, CX 16 x 625, CC 2 x 1024, CE 484 and CFF 64 um2; spacing between units not counted |
| Control core area | 7116 um2 | the drawn pr_core, 192.13 x 37.03 um (`make gds`) |

The pass array, the filter, the divider and the capacitors are not drawn, so the regulator's
whole area is not known. The noise figures are one run at one corner, with no mismatch.

## 8. Unmet and pending figures

The sign-off run of section 5, `signoff run signoff/ldo.toml`, ended in SIGNOFF OPEN. The rows below are missed, each with its
reason; each has its attempt records in doc/attempts and stands in signoff/pending.

| Row | Best figure in the run of section 5 | Reason | Attempts |
|-----|------------------------------------|--------|----------|
| DC load regulation (at most 6 mV) | 269.8 mV at ff_hot; 6.3 mV at ss_cold; 4.4-4.9 mV at tt, ss_hot and ff_cold | ff_hot: at 10 uA the pass's leakage holds the output at about 1.77 V, because the follower cannot lift VG past VB plus about 50 mV (the VG ceiling, review findings R11 and W4); ss_cold: VB sits near 0.08 V at 1.65 V and 3 mA (W7); the output shunt and the floor at ss_cold are not built yet | four |
| Undershoot (at most 250 mV) | 292 mV at ff_cold; 322-370 mV at ss_cold, tt and ss_hot; 382 mV at ff_hot | the CTEU gives about 30 uA at a 150 mV dip against the 90 uA that VB's swing through RZ needs in 40 ns; more of it at rest spends the margin (design notes, entry 29) | six, three on this design |
| Settling to 5 mV (at most 1 us) | 1.86 us at ff_cold; 2.38-3.29 us elsewhere | after the dip the output rises on a plateau while CZ discharges and the amplifier leaves saturation | six, three on this design |
| PSR at DC (at least 40 dB) | 36.6 dB at ff_hot; 40.2-41.3 dB elsewhere | at ff_hot the pass's intrinsic gain is about 5; more amplifier gain slowed the amplifier into a limit cycle | three |
| Start-up time (at most 20 us) | no figure at ff_hot, 10 uA: the output ends at about 1.77 V (R11); 18.3 us at worst elsewhere (ss_cold, 3 mA) | the VG ceiling, as for load regulation | three |
| Start-up peak (at most 1.6 V) | no figure at ff_hot, 10 uA (R11) | the VG ceiling lets the output overshoot before the load draws VG down | three |
| PSR at 10 kHz (stretch, at least 40 dB) | 36.2 dB at ff_hot, 39.7 dB at ff_cold; 40.5-40.8 dB elsewhere | as PSR at DC | none: a stretch row |
| Quiescent current (stretch, at most 20 uA) | 20.7 uA at tt | MB4B's 2 uA and the CTEU's 1.5 uA through RF, which start-up at ss_cold and the step need | none: a stretch row |
| Phase margin on slow silicon at 1.95 V (project row) | 38.3 deg at ss_cold, 3 mA | the CTEU's transconductance at rest adds to M8's at VB; 42.9 deg in the model without it | three |
| Undershoot on slow silicon at 1.95 V (project row) | 283 mV at ss_cold, 364 mV at ss_hot | as the undershoot | three |
| Settling on slow silicon at 1.95 V (project row) | 2.50 us at ss_cold, 3.09 us at ss_hot | as the settling | three |
| Step peak (project row, at most 1.6 V) | 1.647-1.648 V at ss_cold and ss_hot; 1.769-1.789 V at ff_cold and tt; 1.893 V at ff_hot | on the release M8 drives VB near VSNS and the pass is cut off about 10 ns behind the load; a pull-up on VG that conducts at rest spent the margin | three |
| Step peak on slow silicon at 1.95 V (project row) | 1.911 V at ss_cold, 1.935 V at ss_hot | as the step peak | three |
| Model's own undershoot (project row, at most 250 mV) | 277 mV at ff_cold; 284-355 mV elsewhere; 366 mV at ff_hot | the model follows the transistors' step, whose undershoot is missed | three |

Every other row is met at every corner it names. The attempt records are in doc/attempts/, one
file per attempt, and the design notes keep each failure with its cause.

## 9. Behavioural model

model/pr_ldo.va is a Verilog-A model of pr_ldo with the same six pins, compiled by OpenVAF
(`make model` writes build/model/pr_ldo.osdi; ngspice loads it with `osdi build/model/pr_ldo.osdi` in its start-up file). Its internal
nodes are those of the transistor netlist (VDDEA, VSET, VC, VB, RZ, VG, XD, SLICE, VFB, VBN for
the M7 mirror's lag, and GE, GB, ES and EN for the CTEU). Each device group is one smooth large-signal equation, an EKV form
in saturation and triode, so the pass, the amplifier, the FVF stage and the follower keep their
limits in a load step; the capacitors and resistors of pr_reg are carried as they are.

Its parameters are fitted at one corner at a time by model/fit.py from block simulations of the
sign-off's netlists (DC sweeps of pr_core and pr_pass with their ports held at the regulator's
operating point, .ac runs for the core's capacitance matrix, the mirror's and the CTEU's poles, and the
filter's and divider's values). The fit writes a model card, and the sign-off's model bench runs
the model and the extracted regulator through the same step.

In the run of section 5 the model's undershoot is within 4.0 % (ss_hot) to 12.0 % (ss_cold) of
the extracted regulator's, and the row model_agreement (at most 15 %) is met at every corner. The
model's settling and step peak are printed beside the circuit's:

| Corner | Model undershoot | Extracted regulator | Difference | Settling, model / circuit | Step peak, model / circuit |
|--------|------------------|---------------------|------------|---------------------------|----------------------------|
| tt | 320.4 mV | 335.3 mV | 4.4 % | 2.53 / 2.38 us | 1.793 / 1.789 V |
| ss_cold | 283.6 mV | 322.1 mV | 12.0 % | 2.95 / 2.41 us | 1.648 / 1.647 V |
| ss_hot | 355.4 mV | 370.3 mV | 4.0 % | 3.33 / 3.07 us | 1.648 / 1.648 V |
| ff_cold | 276.5 mV | 291.6 mV | 5.2 % | 1.92 / 1.86 us | 1.841 / 1.769 V |
| ff_hot | 365.7 mV | 382.3 mV | 4.3 % | 3.33 / 3.29 us | 1.930 / 1.893 V |

![Model step against the transistors](model_step.png)

The model's step over the extracted regulator's at tt (`make model-step-png`, from
`signoff sim signoff/ldo.toml model --corner tt`, 2026-12-23).

Only the load step is compared with the circuit in the sign-off. The model's loop gain, PSR and
start-up are not compared with the circuit's in any run, and the model carries no mismatch and no
noise. Its own undershoot is a project row held to the specification's 250 mV; it is missed, as
the circuit's is (section 8). A planted fault, the CTEU's bias resistor RE drawn a tenth as long
(50 um for 500 um), must move that undershoot above its goal of 425 mV: 772 mV at tt in a copy
with the patch applied (tests/model_goal.py, core extracted, 2026-12-23); the sign-off's fault
check runs the same.

## 10. Layout of the core

![Layout of pr_core](layout.png)

pr_core is drawn by layout/pr_core.py, a klayout.db script with no router and no generator
library: the amplifier's input pair common-centroid with dummies, the diode and cross-coupled
loads interdigitated in one row with four and three fingers (beta 3/4), the cross-coupled pair
and the loads each on one common centroid; every mirror in one row with its reference, in
single-finger units each in its own diffusion, so that a ratio is a count of units; dummies
wholly on their rail; the n-wells split by bulk net, guard rings strapped in met1 all round, and
every port labelled on metal in the top cell. It is 192.13 x 37.03 um (7116 um2).
`signoff run signoff/core.toml` on 2026-12-23
ended in SIGNOFF PASS: DRC clean in KLayout's deck and Magic's full rules, LVS matched, parasitic
extraction made, and the output with the extracted core at every corner of that configuration
(section 5). The PNG is drawn from the GDS by layout/plot.py (`make layout-png`). The pass
array and the capacitors are not drawn.
