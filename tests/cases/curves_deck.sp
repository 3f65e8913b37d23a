* run at tt, 1.8 V, 27 C
* a deck as signoff leaves it: its own .param first, signoff's last
.param iload=1m vdd=1.2
vsup  sup   0     pwl(0 0 1u 0 11u {vdd})
vbad  bad   0     pwl(0 0 1u {vmissing})
vdc   dc    0     1.8
iload vout 0 pwl(0 10u 10u 10u 10.1u 3m 30u 3m 30.1u 10u)
.control
tran 5n 41u
.endc
.param vdd=1.65
.param iload=3e-05
.end
