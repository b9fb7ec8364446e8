* Testbench around the channel, shared by rectify, linearity and zero_input.
* Expects .param vdd, freq, amp and tready (the time by which the supply and bias are up).

* BODY MODEL
.param rbody=820 cbody=1n rcm=1meg
.param ybody_re={1/rbody + 1/(2*rcm)}
.param ybody_im={2*3.14159265358979*freq*cbody}
.param src_peak={amp*sqrt(ybody_re*ybody_re + ybody_im*ybody_im)}

* The drive current is computed from the real impedance of the body and its bias network, so
* the sensed peak is amp. It runs from the start: a comparator that waits balanced at zero input
* for a delayed source can stop the run where the source begins (doc/notes/source_start.rst).
isrc ce_p ce_n dc 0 sin(0 {src_peak} {freq})
rce_p ce_p body_p 1k
rce_n ce_n body_n 1k
rbody body_p body_n {rbody}
cbody body_p body_n {cbody}
rcm_p body_p vcm {rcm}
rcm_n body_n vcm {rcm}
vcm vcm 0 1.0
rse_p body_p inp 1k
rse_n body_n inn 1k

* SUPPLY AND CHANNEL
vdd vdd 0 pwl(0 0 1u {vdd})
xdut vdd 0 inp inn out channel

* RC LOW-PASS OF THE CHIP
xrload out filt 0 rhigh w=1e-6 l=67.5e-6 m=1 b=0
xcload filt 0 cap_cmim w=258e-6 l=258e-6 m=1
