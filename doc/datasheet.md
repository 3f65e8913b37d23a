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
cross-coupled pair at a ratio of 3/4, so that it gains without latching. Two sinks of about
50 nA from the bias, one on each of its outputs, empty them when the bias returns after a
power-down, so that a restart is as quick as a start from cold. A super source follower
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

Every start-up row, first power-up, slow ramp and restart, is run with a resistive load that
draws the load current at 1.5 V (500 Ohm for 3 mA). With a constant 3 mA load instead, which draws
its full current early in the ramp, start-up on cold slow silicon at 1.65 V takes longer than
20 us. That was seen in a run outside the sign-off; no bench of this project runs that load.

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
PASS), both on 2026-12-25 in a checkout of this revision. Both simulate the control core from its
extracted layout (capacitance only); the pass array, the filter, the divider and the capacitors
are schematics, which is why the sign-off's own table labels the rows "on the schematic". The
rows at tt, ss_cold and ff_hot of the last line come from the core's configuration; every other
row from the regulator's.

<!-- rows: generated by doc/datasheet_table.py; do not edit -->
Values from signoff run signoff/ldo.toml and signoff/core.toml, 2026-12-25 (SIGNOFF OPEN and SIGNOFF PASS). Each cell is the row's worst value at that corner over its
loads, supplies and samples; a cell marked * misses the row's limit, '-' means
the row is not run at that corner, and 'no value' that a run there gave no figure;
a value beside it is the worst of that corner's other runs.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Output voltage at 1 mA, typical corner | 1.485-1.515 V | 1.5 | - | - | - | - | extracted core |
| Output voltage at 1 mA, every corner | 1.455-1.545 V | 1.5 | 1.491 | 1.498 | 1.501 | 1.517 | extracted core |
| Output voltage at 1 mA over the fixed-seed mismatch run (amplifier offset, divider match) | 1.455-1.545 V | 1.483 | - | - | - | - | extracted core |
| DC load regulation, 10 uA to 3 mA | at most 6 mV | 4.618 | 5.066 | 5.04 | 4.543 | 4.235 | extracted core |
| Output change from 1.8 V to 1.65 V input at 3 mA | at most 15 mV | 1.585 | 2.979 | 1.518 | 1.767 | 2.576 | extracted core |
| Undershoot, 10 uA to 3 mA in 100 ns | at most 250 mV | 293.6 * | 282.7 * | 318.9 * | 257 * | 115 | extracted core |
| Settling to 5 mV after the 10 uA to 3 mA step, from the edge's start | at most 1 us | 2.13 * | 2.17 * | 2.79 * | 1.655 * | 0.7956 | extracted core |
| Loop phase margin, worst over every unity-gain crossing, 10 uA to 3 mA | at least 45 deg | 56.11 | 58.94 | 56.55 | 61.2 | 99.52 | extracted core |
| DC loop gain at 3 mA and 1.65 V input | at least 30 dB | 50.99 | 35.81 | 52.6 | 48.08 | 45.65 | extracted core |
| Phase margin of the super source follower's local loop, driving the pass array | at least 45 deg | 75.65 | 76.18 | 75.96 | 75.78 | 79.58 | extracted core |
| Input-referred hysteresis of the gain-boost stage over the fixed-seed mismatch run | at most 0.1 mV | 1.37e-04 | 1.55e-04 | 4.15e-05 | 1.01e-04 | 1.76e-05 | extracted core |
| PSR at DC, 3 mA, 1.8 V input | at least 40 dB | 39.7 * | 40.45 | 39.97 * | 38.91 * | 33.33 * | extracted core |
| PSR at 100 kHz, 3 mA, 1.8 V input | at least 25 dB | 29.72 | 31.33 | 30.19 | 28.82 | 25.8 | extracted core |
| From the start of a 10 us input ramp to within 1 % of the final output | at most 20 us | 11.6 | 18.51 | 12.75 | 10.46 | 9.355 | extracted core |
| Highest output during the start-up ramp | at most 1.6 V | 1.515 | 1.514 | 1.513 | 1.516 | 1.528 | extracted core |
| Quiescent current at 10 uA load | at most 40 uA | 28.22 | - | - | - | - | extracted core |
| Model's load-step undershoot against the transistors, same corner | at most 15 % | 7.395 | 9.626 | 6.022 | 5.939 | 5.118 | model against extracted core |
| PSR at 10 kHz, 3 mA, 1.8 V input (stretch) | at least 40 dB | 39.35 * | 40.14 | 39.63 * | 38.56 * | 33.58 * | extracted core |
| Quiescent current at 10 uA load, typical corner (stretch) | at most 20 uA | 28.22 * | - | - | - | - | extracted core |
| Output voltage at 1 mA on slow silicon at 1.95 V input | 1.455-1.545 V | - | 1.494 | 1.502 | - | - | extracted core |
| Loop phase margin on slow silicon at 1.95 V input, 10 uA to 3 mA | at least 45 deg | - | 49.72 | 48.39 | - | - | extracted core |
| Undershoot on slow silicon at 1.95 V input | at most 250 mV | - | 265.5 * | 245.2 | - | - | extracted core |
| Settling to 5 mV on slow silicon at 1.95 V input | at most 1 us | - | 2.208 * | 2.348 * | - | - | extracted core |
| Start-up time on slow silicon at 1.95 V input | at most 20 us | - | 14.33 | 11.35 | - | - | extracted core |
| Highest start-up output on slow silicon at 1.95 V input | at most 1.6 V | - | 1.51 | 1.515 | - | - | extracted core |
| Start-up time from a 25 us input ramp, cold slow silicon at 10 uA | at most 45 us | - | 39.29 | - | - | - | extracted core |
| Output peak to peak over the last 5 us of the 25 us ramp's run (86 us), cold slow silicon at 10 uA | at most 1 mV | - | 0.006173 | - | - | - | extracted core |
| Start-up time from a 10 us input ramp after 200 us off, cold slow silicon at 3 mA | at most 20 us | - | 18.29 | - | - | - | extracted core |
| DC load regulation, 10 uA to 3 mA, typical silicon at 85 C and 1.8 V input | at most 6 mV | 4.306 | - | - | - | - | extracted core |
| Output at 10 uA, typical silicon at 85 C and 1.8 V input | 1.455-1.545 V | 1.507 | - | - | - | - | extracted core |
| Highest output from the step's minimum to the end of the release, 10 uA to 3 mA and back | at most 1.6 V | 1.59 | 1.569 | 1.585 | 1.573 | 1.645 * | extracted core |
| Highest input current over the step, 10 uA to 3 mA and back | at most 6 mA | 4.409 | 3.171 | 4.75 | 3.656 | 5.793 | extracted core |
| Highest output from the step's minimum to the end of the release on slow silicon at 1.95 V input | at most 1.6 V | - | 1.575 | 1.61 * | - | - | extracted core |
| Highest input current over the step on slow silicon at 1.95 V input | at most 6 mA | - | 5.096 | 4.173 | - | - | extracted core |
| Input-referred hysteresis of the gain-boost stage, four mismatch samples at tt | at most 0.1 mV | 4.25e-05 | - | - | - | - | extracted core |
| Undershoot of the fitted Verilog-A model, 10 uA to 3 mA in 100 ns | at most 250 mV | 271.9 * | 255.5 * | 299.7 * | 241.8 | 120.9 | model |
| Output voltage at 1 mA with the extracted core, every corner of this configuration | 1.455-1.545 V | 1.5 | 1.491 | - | - | 1.517 | extracted core |
<!-- end of generated rows -->

## 6. Typical curves

Each curve is drawn by doc/curves.py (`make curves`) from fresh `signoff sim` runs of the
sign-off's benches, with the core extracted; the footer of each plot names its benches, corners
and date.

![Load step](curve_step.png)

The load step of the load-step bench: 10 uA to 3 mA and back with 100 ns edges, at tt, ss_cold
and ff_hot (`make curves` on 2026-12-25: `signoff sim signoff/ldo.toml load_step` at each corner's own supply, core extracted: undershoot 294 mV, settling 2.13 us and step peak 1.590 V at tt; 283 mV, 2.17 us and 1.569 V at ss_cold; 115 mV, 0.80 us and 1.645 V at ff_hot. At ff_hot the ceiling shunt holds the output near 1.52 V at 10 uA; on the release the output stays under 1.6 V except at ff_hot, the step_peak row of section 8).

![Loop gain](curve_loop.png)

Loop gain and phase at the pass-gate break at tt, for loads of 10 uA, 100 uA, 1 mA and 3 mA
(`make curves` on 2026-12-25: `signoff sim signoff/ldo.toml loop --corner tt` at 1.8 V, core extracted. DC loop gain 41.5-55.7 dB at the gate break; margin there 68.6 deg at 10 uA (0.64 MHz), 56.1 deg at 100 uA, 73.0 deg at 1 mA and 84.5 deg at 3 mA (5.2 MHz); the sign-off judges the worse of the gate and VSNS breaks).

![PSR](curve_psr.png)

Supply rejection at 3 mA at tt, ss_cold and ff_hot (`make curves` on 2026-12-25: `signoff sim signoff/ldo.toml psr` at each corner's own supply with the load at 3 mA, core extracted: 39.7 dB at DC and 29.7 dB at 100 kHz at tt, 1.8 V; 20.9 and 16.4 dB at ss_cold, 1.65 V, where the pass is near triode; 27.7 and 27.0 dB at ff_hot, 1.95 V. The rows judge PSR at 1.8 V, where ff_hot gives 33.3 dB at DC, section 8).

![Start-up](curve_startup.png)

The output during the 10 us input ramp at tt, with 10 uA and 3 mA loads (`make curves` on 2026-12-25: `signoff sim signoff/ldo.toml startup --corner tt`, loaded as section 3 gives, core extracted. The output is within 1 % of its final value 11.5-11.6 us after the ramp's start, at most 1.515 V on the way).

## 7. Estimates

These figures are not rows of the specification; they are estimates, with their basis.

| Quantity | Estimate | Basis |
|----------|----------|-------|
| Output noise, 10 Hz to 100 kHz, 1 mA, tt | 83 uVrms | .noise of the regulator, `signoff sim signoff/ldo.toml noise --corner tt` on 2026-12-25, on the revision of section 5, core extracted; the sign-off run does not run this bench, as no row uses it; the reference's and the bias source's resistors are noiseless |
| Output noise density at 10 kHz, 1 mA, tt | 284 nV/sqrt(Hz) | the same run |
| Share of that noise from the regulator's resistors | 26 % of the noise power (43 uVrms) | the same run: the thermal noise of the resistors inside the regulator's subcircuits (the divider, RF, RZ, RE, RS, RR, RG and RY), integrated over the band; the rest is the transistors' |
| Gain from a noise of the reference at VREF to VOUT | 1.99 | the same run (onoise over inoise at low frequency): a reference's own noise appears at the output about twice over |
| Dropout | 150 mV at 3 mA | the rows at 1.65 V input (line and load regulation, DC loop gain) hold the output at 1.5 V from 1.65 V at every corner in the run of section 5; the least input at which it still regulates was not searched |
| MIM capacitor area | 0.146 mm2 of plates | sum of the capacitors' plates in the netlists of pr_reg and pr_filt: COUT 80 x 625 um2, CF 80 x 625, CX 32 x 625, CZ 28 x 625, CR 4 x 625, CY 4 x 625, CSH 2 x 625, CC 2 x 1024, CE 484 and CFF 64 um2; spacing between units not counted |
| Control core area | 19,695 um2 | the drawn pr_core, 267.59 x 73.60 um (`make gds`, the GDS's bounding box) |

The pass array, the filter, the divider and the capacitors are not drawn, so the regulator's
whole area is not known. The noise figures are one run at one corner, with no mismatch.

## 8. Unmet and pending figures

The sign-off run of section 5, `signoff run signoff/ldo.toml`, ended in SIGNOFF OPEN. The rows below
are missed in it, each with its reason; each stands in signoff/pending, and the attempt records
are in doc/attempts, one file per attempt.

| Row | Figures in the run of section 5 | Reason | Attempts |
|-----|---------------------------------|--------|----------|
| Undershoot (at most 250 mV) | 294 mV at tt, 283 mV at ss_cold, 319 mV at ss_hot, 257 mV at ff_cold; 115 mV at ff_hot (met) | the CTEU's reach in a dip is set by its rest current, which the margins and M8's share of the DC gain bound, and its own loop rings at the dip's bottom | nine, three on this design |
| Settling to 5 mV (at most 1 us) | 2.13 us at tt, 2.17 us at ss_cold, 2.79 us at ss_hot, 1.66 us at ff_cold; 0.80 us at ff_hot (met) | after the dip the output rises on a plateau while CZ discharges and the amplifier's supply VDDEA recovers | six |
| PSR at DC (at least 40 dB) | 33.3 dB at ff_hot, 38.9 dB at ff_cold, 39.7 dB at tt, 40.0 dB at ss_hot; 40.4 dB at ss_cold (met) | at ff_hot the pass's intrinsic gain is about 12.5 dB and the DC loop gain 45.5 dB (model) | six, three on this design |
| Undershoot on slow silicon at 1.95 V (project row) | 265 mV at ss_cold; 245 mV at ss_hot (met) | as the undershoot | three |
| Settling on slow silicon at 1.95 V (project row) | 2.21 us at ss_cold, 2.35 us at ss_hot | as the settling | three |
| Step peak (project row, at most 1.6 V) | 1.645 V at ff_hot; 1.569-1.590 V at the other corners (met) | at ff_hot the ceiling shunt holds M8's Vsd at about 0.28 V and the release shunt fires 55 ns after the edge | six, three on this design |
| Step peak on slow silicon at 1.95 V (project row) | 1.610 V at ss_hot; 1.575 V at ss_cold (met) | as the step peak; the drawn release's sense wiring adds about 20 mV | three |
| Model's own undershoot (project row, at most 250 mV) | 272 mV at tt, 255 mV at ss_cold, 300 mV at ss_hot; 242 mV at ff_cold and 121 mV at ff_hot (met) | the model follows the transistors' step, whose undershoot is missed | three |
| PSR at 10 kHz (stretch, at least 40 dB) | 33.6 dB at ff_hot, 38.6-39.6 dB at ff_cold, tt and ss_hot; 40.1 dB at ss_cold | as PSR at DC | none: a stretch row |
| Quiescent current (stretch, at most 20 uA) | 28.2 uA at tt | the release shunt's replicas take 6.4 uA, MB4B's 2 uA and the CTEU's current through RF the rest | none: a stretch row |

Every other row is met at every corner it names. signoff/pending also keeps three checks of the
plan's budgets that no row holds: the CTEU's own loop while it conducts, the release shunt's
step peak over mismatch, and VB's floor at ss_cold, each with its figure.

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

In the run of section 5 the model's undershoot is within 5.1 % (ff_hot) to 9.6 % (ss_cold) of
the extracted regulator's, and the row model_agreement (at most 15 %) is met at every corner. The
model's settling and step peak are printed beside the circuit's:

| Corner | Model undershoot | Extracted regulator | Difference | Settling, model / circuit | Step peak, model / circuit |
|--------|------------------|---------------------|------------|---------------------------|----------------------------|
| tt | 271.9 mV | 293.6 mV | 7.4 % | 2.17 / 2.13 us | 1.573 / 1.590 V |
| ss_cold | 255.5 mV | 282.7 mV | 9.6 % | 2.49 / 2.17 us | 1.552 / 1.569 V |
| ss_hot | 299.7 mV | 318.9 mV | 6.0 % | 2.88 / 2.79 us | 1.572 / 1.585 V |
| ff_cold | 241.8 mV | 257.0 mV | 5.9 % | 1.67 / 1.66 us | 1.563 / 1.573 V |
| ff_hot | 120.9 mV | 115.0 mV | 5.1 % | 1.02 / 0.80 us | 1.636 / 1.645 V |

![Model step against the transistors](model_step.png)

The model's step over the extracted regulator's at tt (`make model-step-png`, from
`signoff sim signoff/ldo.toml model --corner tt`, 2026-12-25).

Only the load step is compared with the circuit in the sign-off. The model's loop gain, PSR and
start-up are not compared with the circuit's in any run, and the model carries no mismatch and no
noise. Its own undershoot is a project row held to the specification's 250 mV; it is missed, as
the circuit's is (section 8). A planted fault, the CTEU's bias resistor RE drawn a tenth as long
(50 um for 500 um), must move that undershoot above its goal of 425 mV: 622 mV at tt in a copy
with the patch applied, against 272 mV without it (tests/model_goal.py, core extracted, the
sign-off run of section 5).

## 10. Layout of the core

![Layout of pr_core](layout.png)

pr_core is drawn by layout/pr_core.py, a klayout.db script with no router and no generator
library: the amplifier's input pair common-centroid with dummies, the diode and cross-coupled
loads interdigitated in one row with four and three fingers (beta 3/4), the cross-coupled pair
and the loads each on one common centroid; every mirror in one row with its reference, in
single-finger units each in its own diffusion, so that a ratio is a count of units; dummies
wholly on their rail; the n-wells split by bulk net, guard rings strapped in met1 all round, and
every port labelled on metal in the top cell. It is 267.59 x 73.60 um (19,695 um2), in two tiers of
blocks about the bus between them.
`signoff run signoff/core.toml` on 2026-12-25
ended in SIGNOFF PASS: DRC clean in KLayout's deck and Magic's full rules, LVS matched (176 devices
and 24 ports), parasitic extraction made (1147 fF of wiring), and the output with the extracted core at every corner of that configuration
(section 5). The PNG is drawn from the GDS by layout/plot.py (`make layout-png`). The pass
array and the capacitors are not drawn.
