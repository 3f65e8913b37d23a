# load_reg, attempt 4

Tried: the miss at ss_cold, where load regulation is 7.0 mV (the sign-off run named in the
datasheet): at 1.65 V and 3 mA VB sits at 0.084 V, so the FVF's sinks leave saturation and the
DC loop gain there is 33.6 dB. A wider pass needs less Vsg and lifts VG and VB. The pass array
went from 166 to 200 cells of 20/0.15, nothing else changed, core extracted.

Figure: at ss_cold load regulation fell to 5.1 mV (met) and the DC loop gain at 1.65 V and 3 mA
rose to 41.0 dB. But the margin on ss_cold at 1.95 V and 100 uA fell from 54.0 to 46.5 deg, 1.5 deg
above the project's row, and at ff_hot the 10 uA plateau rose to 1.794 V (282.9 mV of load
regulation against 270.6 mV) and PSR at DC fell to 36.6 dB. Not kept.

Run: `signoff sim signoff/ldo.toml load_reg --corner ss_cold|ff_hot`, `loop --corner ss_cold`
and `psr --corner ff_hot` on a copy with the wider pass, 2026-12-23.

Next: the gain at ss_cold and 3 mA comes back only with headroom at VB; a wider pass does it
but needs the compensation re-sized in the model for its larger gate.
