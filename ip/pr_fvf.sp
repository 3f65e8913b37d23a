*------------------------------------------------------------------------------
* pr_fvf.sp  Flipped-voltage-follower control stage
*------------------------------------------------------------------------------
.subckt pr_fvf VIN VSNS VDDEA VSS VSET VC VB NB GE GB ES

* set device, common gate from VSNS
* low-Vt like the EA loads, n-well at its own source; 12 um sets Vsg8 near
* Vsg5 plus the RF drop: about 5 uA with MB4B's two units and the CTEU's
* rest, at tt and 1 mA
XM8 VB VSET VSNS VSNS sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2
+ ad=2.520 as=5.040 pd=12.84 ps=25.68

* EA path: VC into M7, mirrored twice into VB
* M7 copies a quarter of M6, in an n-well at VDDEA like the loads. Its current
* is drawn from VSNS and mirrored into M8, so it reads as a negative
* conductance at the output: at full width it outweighed the pass's own
* conductance at 10 uA and turned the loop regenerative at DC
XM7 VBN VC VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=2.25 l=2.5 nf=1
+ ad=0.945 as=0.945 pd=5.34 ps=5.34
XMB5 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMB4A1 VB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMB4A2 VB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84

* fixed sink, 2 uA from NB in two units
* keeps the FVF conducting before VDDEA is up: the CTEU is supplied from
* VDDEA and gives nothing while the output is low; with none ss_cold never
* started, with one unit it took 23.5 us there; a third lowers VB at
* ss_cold and 3 mA and costs loop gain there (design notes)
XMB4B1 VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMB4B2 VB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84

* CTEU: a dip of the output, coupled onto GE, mirrored into VB
* Like M7, in an n-well at VDDEA: VDDEA is the output filtered by RF and
* CF (1.1 us), so the supply's ripple does not reach ME's gate-source
* voltage; from VIN, the same device cost 7 dB of PSR at DC and 14 dB at
* 100 kHz (design notes). GE rests on GB, MEB's diode level, through RE
* outside the core. ME has an eighth of MEB's width (24 um against 192 um
* at 1.1 uA from MEBN), so it rests deep in weak inversion near 0.17 uA and
* stays there to the bottom of a dip; MES sinks about 2.7 uA at VB at rest,
* which with MB4B and M7's copy sets M8's current, as before
XMEB GB GB VDDEA VDDEA sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=16
+ ad=40.32 as=45.36 pd=198.7 ps=223.6
XMEBN GB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
* ME: two fingers of 12 um; its gate load on GE is small beside CE's 1 pF
XME EN GE ES VDDEA sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2
+ ad=5.04 as=10.08 pd=24.84 ps=49.68

* MEN:MES = 1:16 in units of 1/0.5, each in its own diffusion
* Short units keep EN's capacitance, which with MEN's current sets the
* mirror's lag, small: 2/1 units gave 12 ns of lag at rest and 1/1 units a
* second dip of 290 mV on ss_hot. L 0.5 costs about 1 dB of PSR at DC
* through MES's output conductance at VB (design notes)
XMEN EN EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.42 as=0.42 pd=2.84 ps=2.84
XMES VB EN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=16
+ ad=6.72 as=6.72 pd=45.44 ps=45.44

* dummies at the sink rows' ends, wholly on VSS
XMD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
+ ad=0.84 as=0.84 pd=4.84 ps=4.84
XMD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.42 as=0.42 pd=2.84 ps=2.84
XMD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.42 as=0.42 pd=2.84 ps=2.84

.ends pr_fvf
