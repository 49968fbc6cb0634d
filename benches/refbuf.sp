Reference buffers: loop gain, DC error with the ladder, C0 kick and tap settling

vdd avdd 0 {vdd}
vp sp 0 2.1 ac 1
vn sn 0 0.9 ac 0
rp sp inp 1k
rn sn inn 1k
xdut inp inn vrefp vrefn ibias avdd 0 refbuf
vladder vrefp ladtop 0
xladder ladtop vrefn tap3 tap5 tap6 tap7 tap9 0 refladder

* BIAS
* The buffer takes its current from the bias block, so it follows the corner. The bias has a
* supply source of its own, so idd_ua stays the buffer's, and its other outputs go into diodes
* like their clients' own.
vddb avddb 0 {vdd}
xbias ib_ota1 ib_ota2 ibias ib_cm avddb 0 bias
xdota1 ib_ota1 ib_ota1 0 0 sg13_hv_nmos w=2u l=1u ng=1
xdota2 ib_ota2 ib_ota2 0 0 sg13_hv_nmos w=2u l=1u ng=1
xdcm ib_cm ib_cm 0 0 sg13_hv_nmos w=5u l=2u ng=1

* C0 KICK AND TAP SAMPLE
* Each 1 pF C0 sits on VCM, is joined to its reference at 100 ns (d = +1), then
* a second pair samples taps 9 and 3 at 400 ns as in test mode 10.
vcm cm 0 1.5
vpre pre 0 pwl(0 3 80n 3 81n 0 380n 0 381n 3 390n 3 391n 0)
vkick kick 0 pwl(0 0 100n 0 101n 3 370n 3 371n 0)
vtap tapsel 0 pwl(0 0 400n 0 401n 3)
spre1 c0p cm pre 0 swpre
spre2 c0n cm pre 0 swpre
spre3 c0a cm pre 0 swpre
spre4 c0b cm pre 0 swpre
skick1 c0p vrefp kick 0 swc0
skick2 c0n vrefn kick 0 swc0
stap1 c0a tap9 tapsel 0 swc0
stap2 c0b tap3 tapsel 0 swc0
c0p c0p 0 1p
c0n c0n 0 1p
c0a c0a 0 1p
c0b c0b 0 1p
.model swpre sw vt=1.5 vh=0.1 ron=100 roff=1e12
.model swc0 sw vt=1.5 vh=0.1 ron=2k roff=1e12

* OPERATING POINT
* The PSP devices need a start near the answer for plain Newton to converge.
* Gmin and source stepping are off. ngspice still tries a transient operating
* point when Newton fails, and that shows up as an output far from its input.
.option gminsteps=0 srcsteps=0 itl1=1000
.nodeset v(xbias.vbp)={vdd-1.0} v(xbias.vcp)={vdd-1.5} v(xbias.vn)=0.83
.nodeset v(ibias)=0.88 v(xdut.vbp)={vdd-1.03} v(xdut.vcn)=1.24 v(xdut.vcp)={vdd-1.5}
.nodeset v(vrefp)=2.1 v(xdut.gp)=1.41 v(xdut.tailp)=1.15 v(xdut.dp1)=0.9
.nodeset v(xdut.fp1)={vdd-0.42} v(xdut.fp2)={vdd-0.42} v(xdut.mp1)=0.33 v(xdut.mp2)=0.33
.nodeset v(vrefn)=0.9 v(xdut.gn)=1.72 v(xdut.tailn)=1.64 v(xdut.dn1)={vdd-1.0}
.nodeset v(xdut.fn1)=0.36 v(xdut.fn2)=0.35 v(xdut.mn1)={vdd-0.43} v(xdut.mn2)={vdd-0.43}
.nodeset v(tap3)=1.2 v(tap5)=1.4 v(tap6)=1.5 v(tap7)=1.6 v(tap9)=1.8

.control
set num_threads=1
op
let dc_error_mv = 1000*abs(v(vrefp) - v(vrefn) - v(inp) + v(inn))
let idd_ua = -1e6*i(vdd)
let ladder_ua = 1e6*i(vladder)
let follow_mv = 1000*max(abs(v(vrefp) - v(inp)), abs(v(vrefn) - v(inn)))
set follow_mv = "$&follow_mv"
echo "dc_error_mv = $&dc_error_mv"
echo "idd_ua = $&idd_ua"
echo "ladder_ua = $&ladder_ua"

* LOOP GAIN
* The loop closes inside the cell, so T = H/(1 - H) from the closed-loop gain H.
ac dec 20 10k 1g
let tp = v(vrefp)/v(inp)/(1 - v(vrefp)/v(inp))
let magp = db(tp)
let php = 57.29578*cph(tp)
meas ac ugbp when magp=0
meas ac phase_p find php when magp=0
let pm_p = 180 + phase_p
let ugb_p_mhz = ugbp/1e6
set pm_p = "$&pm_p"
set ugb_p_mhz = "$&ugb_p_mhz"

alter vp acmag=0
alter vn acmag=1
ac dec 20 10k 1g
let tn = v(vrefn)/v(inn)/(1 - v(vrefn)/v(inn))
let magn = db(tn)
let phn = 57.29578*cph(tn)
meas ac ugbn when magn=0
meas ac phase_n find phn when magn=0
let pm_n = 180 + phase_n
let ugb_n_mhz = ugbn/1e6

* A bias point more than 10 mV off its input is not the circuit under test.
let pm_min_deg = min($pm_p, pm_n)
if $follow_mv > 10
  let pm_min_deg = 0
end
echo "pm_p_deg = $pm_p"
echo "pm_n_deg = $&pm_n"
echo "ugb_p_mhz = $ugb_p_mhz"
echo "ugb_n_mhz = $&ugb_n_mhz"
echo "pm_min_deg = $&pm_min_deg"

* SETTLING
* settle_ns: from the kick until both references stay within 0.1 mV of their
* values before it. tap_settle_ns: from the tap sample until both C0 stay within
* 0.5 mV (a quarter LSB) of the taps' values before it.
tran 0.2n 700n 0 0.5n
meas tran vp_before find v(vrefp) at=99n
meas tran vn_before find v(vrefn) at=99n
meas tran t9_before find v(tap9) at=399n
meas tran t3_before find v(tap3) at=399n
let window = (time gt 100n)*(time lt 390n)
let outp = (abs(v(vrefp) - vp_before) gt 0.1m)*window
let outn = (abs(v(vrefn) - vn_before) gt 0.1m)*window
let settle_p = max(0, 1e9*(vecmax(time*outp) - 100n))
let settle_n = max(0, 1e9*(vecmax(time*outn) - 100n))
let settle_ns = max(settle_p, settle_n)
let sample = time gt 400n
let out9 = (abs(v(c0a) - t9_before) gt 0.5m)*sample
let out3 = (abs(v(c0b) - t3_before) gt 0.5m)*sample
let tap_settle_ns = max(0, 1e9*(max(vecmax(time*out9), vecmax(time*out3)) - 400n))
echo "settle_p_ns = $&settle_p"
echo "settle_n_ns = $&settle_n"
echo "settle_ns = $&settle_ns"
echo "tap_settle_ns = $&tap_settle_ns"
.endc
.end
