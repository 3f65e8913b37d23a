*------------------------------------------------------------------------------
* pr_ldo.sp  putty-rail regulator, top level
*------------------------------------------------------------------------------
.subckt pr_ldo VIN VOUT VSNS VSS VREF IBIAS

xreg VIN VOUT VSNS VSS VREF IBIAS VG VG XDG XDG VOUT VOUT pr_reg

.ends pr_ldo
