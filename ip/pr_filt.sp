*------------------------------------------------------------------------------
* pr_filt.sp  RC filter feeding the error amplifier
*------------------------------------------------------------------------------
.subckt pr_filt VSNS VDDEA VSS

* RF, 11.4 kOhm
* carries the amplifier's 3.2 uA and the CTEU's 1.5 uA (MEB and ME): about
* 55 mV from VSNS to VDDEA at tt
XRF VSNS VDDEA VSS sky130_fd_pr__res_high_po w=0.35 l=10.5

* CF, 100 pF of MIM in 80 units of 25 x 25 um
* RF CF of 1.1 us holds VDDEA, the CTEU's reference, through the step's
* dip; at 50 pF (0.57 us) VDDEA followed the output down and the CTEU let
* go before CZ had discharged, for a second, deeper dip (design notes)
XCF VDDEA VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=80

.ends pr_filt
