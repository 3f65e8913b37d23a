*------------------------------------------------------------------------------
* pr_core.sp  Control core: amplifier, follower, FVF stage, bias, release shunt
*------------------------------------------------------------------------------
.subckt pr_core VIN VSNS VDDEA VSS VREF VFB IBIAS VG VC VB XD XG SLICE VSET GE GB ES NSH VSH
+ RLA RLF RLZ RLG VOC

xbias VIN VSS IBIAS NB PB pr_bias
xea   VDDEA VSS VFB VREF VSET VC NB pr_ea
xfvf  VIN VSNS VDDEA VSS VSET VC VB NB GE GB ES pr_fvf
xssf  VIN VSS VB VG PB NB XD XG SLICE pr_ssf
xceil VSNS VB NB NSH VSH VSS pr_ceiling
xrel  VIN VSNS VSS NB VSET RLA RLF RLZ RLG VOC pr_release

.ends pr_core
