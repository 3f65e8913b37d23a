# putty-rail

putty-rail is a capacitor-less low-dropout regulator in SKY130 for an image-sensor chip. It makes
the 1.5 V readout supply from the 1.8 V rail (1.65-1.95 V in), for loads of 10 uA to 3 mA, with at
most 150 mV of dropout and tens of microamps of quiescent current. The loop is a flipped voltage
follower (FVF) whose set and bias devices are driven by a gain-boost error amplifier. The
amplifier is supplied from the regulator's own output through an RC filter, and its diode loads
sit in parallel with a cross-coupled pair at a ratio of 0.75, so it gains without latching. The
technique follows "A Fully Integrated LDO With 50-mV Dropout for Power Efficiency Optimization"
(Ma, Lu, Li, IEEE TCAS-II, 2020), sections II and III.

## 1. Block diagram

The regulator is built from the blocks below, one SPICE subcircuit a file in `ip/`.

```
 VIN ──┬─────────────┬──────────────────────────┐
       │             │                          │ pr_pass, pfet_01v8, 3.2 mm
 IBIAS─pr_bias─NB,PB─pr_ssf: VB ─► M10 ─ VG ───►┤gate       drain├──► VOUT ─┬─ COUT 100 pF
       │             │  M11 shunt (XD-XG), CX   └────────────────┘          │
       │             ▲ VB ◄──────── CM 60 pF ──────────────────────────────┤ VSNS
       │  pr_fvf: M8 (VSNS→VB, gate VSET); MB4A (VBN) + MB4B (NB) at VB     │
       │          M7 (VDDEA, gate VC) → MB5 → VBN                           │
       │             ▲ VSET       ▲ VC ◄──────── CC 2 pF ───────────────────┤
       │  pr_ea: lvt pair (VFB, VREF), diode loads ‖ cross-coupled pair;   │
       │         supply VDDEA ◄── pr_filt: RF 10 kOhm from VSNS, CF 50 pF ◄┤
       │             ▲ VFB                                                  │
       └── VREF 0.75 V             pr_fb: res_high_po divider, VSNS/2 ◄────┘
```

The core (`pr_core`) holds the amplifier, the follower, the FVF stage and the bias; the pass
array, filter, divider and MIM capacitors sit beside it in `pr_ldo`.

The pins of `pr_ldo` are listed in the table below.

| Pin   | Function |
|-------|----------|
| VIN   | supply, 1.65-1.95 V |
| VSS   | ground and substrate |
| VOUT  | output (force), up to 3 mA |
| VSNS  | sense, joined to VOUT at the load |
| VREF  | 0.75 V reference, through 10 kOhm, to MOS gates only |
| IBIAS | 1 uA sunk into a diode-connected NMOS |

## 2. Results

The table below is from `signoff run signoff/ldo.toml` on 2026-12-23, on the schematic with
estimated wire loads (no block is drawn yet). It gives each row's worst value and where it occurred.
That run ended in SIGNOFF FAIL; every unmet row stands in `signoff/pending` with its reason.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| Output at 1 mA, typical | 1.485-1.515 V | 1.4933 V | tt | met |
| Output at 1 mA, every corner | 1.455-1.545 V | 1.4892 V | ss_cold | met |
| Output at 1 mA, mismatch (30 samples) | 1.455-1.545 V | 1.4758 V | tt sample 16 | met |
| DC load regulation | at most 6 mV | 199 mV | ff_hot | missed |
| Line regulation, 1.8 to 1.65 V at 3 mA | at most 15 mV | 4.25 mV | ss_cold | met |
| Undershoot, 10 uA to 3 mA in 100 ns | at most 250 mV | 478 mV | ff_hot | missed |
| Settling to 5 mV | at most 1 us | 5.01 us | ss_hot | missed |
| Phase margin, 10 uA to 3 mA | at least 45 deg | not defined at 10 uA | tt, ss_hot, ff_cold | not measured |
| DC loop gain, 3 mA, 1.65 V | at least 30 dB | 33.4 dB | ss_cold | met |
| Follower phase margin | at least 45 deg | 60.0 deg | ff_cold, 10 uA | met |
| Amplifier hysteresis (30 samples) | at most 0.1 mV | 7.5e-10 mV | ff_hot sample 11 | met |
| PSR at DC, 3 mA | at least 40 dB | 39.4 dB | ff_hot | missed |
| PSR at 100 kHz, 3 mA | at least 25 dB | 10.1 dB | ss_hot | missed |
| Start-up time | at most 20 us | no regulation at ff_hot, 10 uA | ff_hot | not measured |
| Start-up peak | at most 1.6 V | no regulation at ff_hot, 10 uA | ff_hot | not measured |
| Quiescent current, 10 uA load | at most 40 uA | 18.1 uA | tt | met |
| Model against transistors | at most 15 % | model not built | | not measured |
| PSR at 10 kHz (stretch) | at least 40 dB | 29.9 dB | ss_hot | missed |
| Quiescent current (stretch) | at most 20 uA | 18.1 uA | tt | met |
| Phase margin, ss at 1.95 V | at least 45 deg | not defined at 10 uA | ss_cold, ss_hot | not measured |
| Undershoot, ss at 1.95 V | at most 250 mV | 479 mV | ss_hot | missed |
| Settling, ss at 1.95 V | at most 1 us | 5.08 us | ss_hot | missed |
| Start-up time, ss at 1.95 V | at most 20 us | 22.5 us | ss_cold, 3 mA | missed |
| Start-up peak, ss at 1.95 V | at most 1.6 V | 1.530 V | ss_hot, 10 uA | met |

The last five rows are the project's own: slow silicon at the high supply, which the
specification's corners do not reach.

One planted fault runs with the sign-off, as a patch on a copy of the project. It is listed in
the table below.

| Fault | Slip | Caught by |
|-------|------|-----------|
| beta_above_one | cross-coupled pair drawn at 1.25 times the diode loads | no_latch: 9.8-18.1 mV of hysteresis (signoff sim at tt, patch applied) |

Design failures met on the way are in `doc/notes.md`, and the review findings with the test or
run that covers each are in `doc/design_review.rst`.

## 3. Use

Two commands cover the work. The first runs the main job, every bench at the typical corner
(40 s on 8 cores). It runs every bench and then exits non-zero while any typical-corner row is
missed:

    make characterise

The second is the test command. It runs the measurement scripts' tests, then `signoff run` on
every configuration in `signoff/`, whole:

    make check

`make bench BENCH=loop CORNER=ss_cold` runs one bench at one corner while working.

## 4. Tools

The project needs ngspice and `signoff`, the sign-off command installed on the machine
(`signoff help`), with the SKY130 kit under PDK_ROOT. Python 3 with numpy and pytest runs the
measurement scripts; `.ci/run` installs pytest where it is missing. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN, PARTIAL or FAIL is not.

`.ci/run` took 6 min 19 s on this machine (8 cores), in a fresh clone with an empty HOME: about
2 min for the sign-off rows and 4 min for the planted fault, which reruns the latch bench at every
corner over 30 samples.

## 5. Layout of the repository

| Folder | Contents |
|--------|----------|
| ip/ | one subcircuit a file: pr_pass, pr_ssf, pr_fvf, pr_ea, pr_bias, pr_filt, pr_fb, pr_core, pr_ldo |
| benches/ | ngspice decks, one a bench, and the Python scripts that measure their output |
| tests/ | pytest tests of the measurement scripts; tests/cases/ holds their inputs and generator |
| tests/faults/ | planted faults, each a patch that the sign-off applies to a copy |
| signoff/ | ldo.toml, the locked ldo.limits.toml, and pending |
| doc/ | design notes, the review table and the records of attempts at unmet rows |
