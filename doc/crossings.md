# putty-rail: crossing runs

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
outside CI, with `make crossings` (benches/crossings/crossings.toml, extracted core). The
corners are listed in the table below.

| Corner | Process | Input | Temperature | Passives |
|--------|---------|-------|-------------|----------|
| ss_cold | ss | 1.65 V | -20 C | high |
| ff_hot_1v65 | ff | 1.65 V | 85 C | low |
| ss_cold_1v95 | ss | 1.95 V | -20 C | high |
| ff_rc_high | ff | 1.95 V | 85 C | high |
| ss_rc_low | ss | 1.65 V | -20 C | low |

The benches are vout (pass array, filter, divider, bias: output at 1 mA), latch (amplifier:
hysteresis), ssf_loop (follower: local margin at 10 uA and 3 mA), loop (FVF stage and the whole
loop: margin and DC loop gain at 10 uA, 300 uA and 3 mA, at the pass gate with the VSNS break
beside) and startup (the whole regulator with both shunts: the 10 us ramp at 10 uA).

## 1. First run, 2026-12-23

The figures of the first run are listed in the table below (`make crossings`, with the transient
sink's bias resistor at 500 kOhm).

| Corner | vout | Hysteresis | Follower margin | Loop margin, gate / VSNS | Loop gain at 10 uA / 3 mA |
|--------|------|------------|-----------------|--------------------------|---------------------------|
| ss_cold | 1.4964 V | 1.7e-10 mV | 73.3-75.5 deg | 62.9-120.3 / 58.0-77.6 deg | 54.5 / 33.6 dB |
| ff_hot_1v65 | 1.5068 V | 4.7e-11 mV | 76.3-79.1 deg | 68.5-118.4 / 66.5-110.2 deg | 25.5 / 51.2 dB |
| ss_cold_1v95 | 1.5555 V | 8.0e-10 mV | 76.3-77.4 deg | 58.4-94.3 / 49.8-59.8 deg | 56.3 / 61.2 dB |
| ff_rc_high | 1.5148 V | 3.4e-12 mV | 84.6-86.0 deg | 87.1-103.2 / 89.1-102.9 deg | 13.5 / 44.3 dB |
| ss_rc_low | 1.5003 V | 1.7e-10 mV | 70.7-73.5 deg | 53.1-121.4 / 50.0-94.0 deg | 54.4 / 32.4 dB |

Two findings came out of it:

- Slow silicon at 1.95 V missed the output row: 1.5555 V at -20 C, and 1.567 V at 85 C on a
  second vout run (`signoff sim signoff/ldo.toml vout --corner ss_hot --at vdd=1.95`). The output
  ran a limit cycle of about 20 us after power-up, between the transient sink and the saturated
  amplifier. The sink's bias resistor is now 250 kOhm, which lets the coupling fade in 0.25 us.
  The case stays as the project row function_ss_1v95.
- Fast devices with high passives, and fast devices at 1.65 V, have only 13.5 and 25.5 dB of loop
  gain at 10 uA. That is the VG ceiling at light load (design review, R11), which stays open.

## 2. Second run, 2026-12-23

The figures of the second run, with the bias resistor at 250 kOhm, are listed in the table below
(`make crossings`).

| Corner | vout | Hysteresis | Follower margin | Loop margin, gate / VSNS | Loop gain at 10 uA / 3 mA |
|--------|------|------------|-----------------|--------------------------|---------------------------|
| ss_cold | 1.4964 V | 1.7e-10 mV | 74.4-75.3 deg | 61.8-120.1 / 58.2-82.3 deg | 54.5 / 33.6 dB |
| ff_hot_1v65 | 1.5068 V | 4.7e-11 mV | 76.9-79.0 deg | 67.6-117.7 / 65.6-113.3 deg | 25.5 / 51.2 dB |
| ss_cold_1v95 | 1.4991 V | 8.0e-10 mV | 76.5-77.1 deg | 61.4-94.0 / 52.7-59.9 deg | 56.3 / 61.2 dB |
| ff_rc_high | 1.5148 V | 3.4e-12 mV | 84.5-86.1 deg | 87.3-101.0 / 92.0-100.9 deg | 13.5 / 44.3 dB |
| ss_rc_low | 1.5003 V | 1.7e-10 mV | 70.7-74.8 deg | 51.1-121.0 / 48.2-99.4 deg | 54.4 / 32.4 dB |

Every block works at every crossing. Each figure of these benches that a row of the specification
bounds (output at 1 mA, hysteresis, the loop and follower margins, and the 3 mA loop gain at
1.65 V) is within that row's limit there. The light-load
loop gain at ff_hot_1v65 and ff_rc_high is still low (R11); no row judges the loop gain at 10 uA,
and the load regulation row at ff_hot stands open for the same cause.

## 3. Start-up, 2026-12-24

Start-up from the 10 us ramp at 10 uA was added to the crossing runs once the release shunt was
found to hold the output in a cycle after the onset of regulation (design notes, entry 62). With
passives low on slow silicon it did so after this very ramp, and start-up never came within 1 %.
The figures with the hold lift in the release shunt are listed in the table below
(`signoff sim benches/crossings/crossings.toml startup --at iload=1e-5`, core extracted). The
tail is the output's peak to peak over the last 5 us of the 41 us run.

| Corner | Start-up time | Peak | Final output | Tail |
|--------|---------------|------|--------------|------|
| ss_cold | 16.9 us | 1.5154 V | 1.4950 V | 0.011 mV |
| ff_hot_1v65 | 10.0 us | 1.5287 V | 1.5150 V | 0.001 mV |
| ss_cold_1v95 | 13.1 us | 1.5119 V | 1.4977 V | 0.127 mV |
| ff_rc_high | 11.3 us | 1.5179 V | 1.5121 V | 0.000 mV |
| ss_rc_low | 17.9 us | 1.5875 V | 1.5005 V | 0.004 mV |

Start-up meets the specification's 20 us and 1.6 V at every crossing. The peak at ss_rc_low,
1.5875 V, is the highest of any start-up run. There the onset of regulation still fires the
release shunt, for about 4 us in the dev runs of design notes entry 62, before the hold lift
ends it.

