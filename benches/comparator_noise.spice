* The input pair and tail of the comparator at the start of evaluation: tail on, drains
* near the supply through 1 kohm loads on their own source. The loads add about 7% to
* the input-referred noise. Current-controlled sources in place of the loads stalled the
* transient at the slow corners.
VNSUP noise_supply 0 {vdd}
XNTAIL noise_tail noise_supply 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
XNP noise_xp noise_inp noise_tail 0 sg13_lv_nmos w=8u l=0.5u ng=4
XNN noise_xn noise_inn noise_tail 0 sg13_lv_nmos w=8u l=0.5u ng=4
VNP noise_inp 0 0.9
VNN noise_inn 0 DC 0.9 AC 1
RNP noise_supply noise_xp 1k
RNN noise_supply noise_xn 1k
