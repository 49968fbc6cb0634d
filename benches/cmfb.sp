Common-mode loop gain of the stage 1 OTA in each phase
.option itl1=1000 rshunt=1e12
.include cells/stage2.spice

* SUPPLIES AND REFERENCES
vdd avdd 0 {vdd}
vcm vcm 0 1.5
vrefp vrefp 0 2.1
vrefn vrefn 0 0.9
vtap3 tap3 0 1.2
vtap9 tap9 0 1.8
vsp vsp 0 1.5
vsn vsn 0 1.5
rsp vsp vip 1k
rsn vsn vin 1k

* BIAS
* The OTAs take their currents from the bias block, so the loop follows its corner. The reference
* and common-mode buffers' outputs go into diodes like their own.
xbias ib1 ib2 ib_ref ib_cm avdd 0 bias
xdref ib_ref ib_ref 0 0 sg13_hv_nmos w=5u l=2u ng=1
xdcm ib_cm ib_cm 0 0 sg13_hv_nmos w=5u l=2u ng=1

* STATIC SWITCH CONTROLS
.param on_s1u=1 on_join=1 on_c0in=1 on_c0cm=0 on_c0tp=0 on_c0tn=0 on_c0rp=0 on_c0rn=0 on_c1fb=0 on_c1cm=1 on_c1o2=0 on_c2fb=0 on_c2cm=1 on_s2u=1 on_c3in=1 on_c3fb=0
vs1u s1u 0 {vdd*on_s1u}
vs1u_b s1u_b 0 {vdd*(1-on_s1u)}
vjoin join 0 {vdd*on_join}
vjoin_b join_b 0 {vdd*(1-on_join)}
vc0in c0in 0 {vdd*on_c0in}
vc0in_b c0in_b 0 {vdd*(1-on_c0in)}
vc0cm c0cm 0 {vdd*on_c0cm}
vc0cm_b c0cm_b 0 {vdd*(1-on_c0cm)}
vc0tp c0tp 0 {vdd*on_c0tp}
vc0tp_b c0tp_b 0 {vdd*(1-on_c0tp)}
vc0tn c0tn 0 {vdd*on_c0tn}
vc0tn_b c0tn_b 0 {vdd*(1-on_c0tn)}
vc0rp c0rp 0 {vdd*on_c0rp}
vc0rp_b c0rp_b 0 {vdd*(1-on_c0rp)}
vc0rn c0rn 0 {vdd*on_c0rn}
vc0rn_b c0rn_b 0 {vdd*(1-on_c0rn)}
vc1fb c1fb 0 {vdd*on_c1fb}
vc1fb_b c1fb_b 0 {vdd*(1-on_c1fb)}
vc1cm c1cm 0 {vdd*on_c1cm}
vc1cm_b c1cm_b 0 {vdd*(1-on_c1cm)}
vc1o2 c1o2 0 {vdd*on_c1o2}
vc1o2_b c1o2_b 0 {vdd*(1-on_c1o2)}
vc2fb c2fb 0 {vdd*on_c2fb}
vc2fb_b c2fb_b 0 {vdd*(1-on_c2fb)}
vc2cm c2cm 0 {vdd*on_c2cm}
vc2cm_b c2cm_b 0 {vdd*(1-on_c2cm)}
vs2u s2u 0 {vdd*on_s2u}
vs2u_b s2u_b 0 {vdd*(1-on_s2u)}
vc3in c3in 0 {vdd*on_c3in}
vc3in_b c3in_b 0 {vdd*(1-on_c3in)}
vc3fb c3fb 0 {vdd*on_c3fb}
vc3fb_b c3fb_b 0 {vdd*(1-on_c3fb)}

* Refresh capacitors stay across the outputs, the heavier of the two CMFB clock states.
vcm1 cm1 0 0
vcm2 cm2 0 {vdd}
* The preset and both start-up clamps are open, as in the second half of every clock.
vpre cm_preset 0 0

* STAGES
xs1 vip vin vcm vrefp vrefn tap3 tap9 o2p o2n o1p o1n
+ s1u s1u_b join join_b c0in c0in_b c0cm c0cm_b c0tp c0tp_b c0tn c0tn_b c0rp c0rp_b c0rn c0rn_b c1fb c1fb_b c1cm c1cm_b c1o2 c1o2_b c2fb c2fb_b c2cm c2cm_b
+ cm1 cm2 cm_preset cm_preset ib1 avdd 0 stage1
xs2 o1p o1n o2p o2n vcm s2u s2u_b c3in c3in_b c3fb c3fb_b cm1 cm2 cm_preset cm_preset ib2 avdd 0 stage2
ccmpp o2p 0 100f ; two comparators
ccmpn o2n 0 100f

* DC HOLDS
* Summing nodes get 1 Gohm to their own output so that op sees a closed loop, and the floating C2
* plates get 1 Gohm to VCM. Each CMFB control node gets 1 Gohm to its settled value, which is the
* output common mode because both refresh plates are charged from VCM. 1 Tohm is not used because
* the gmin that ngspice puts across every junction already drops about 17 mV over 1 Gohm.
rh_xs1_xp xs1.xp o1p 1g
rh_xs1_xn xs1.xn o1n 1g
rh_xs2_x2p xs2.x2p o2p 1g
rh_xs2_x2n xs2.x2n o2n 1g
rh_xs1_c2tp xs1.c2tp vcm 1g
rh_xs1_c2tn xs1.c2tn vcm 1g
rh_xs1_c2p xs1.c2p vcm 1g
rh_xs1_c2n xs1.c2n vcm 1g
ecm1 cm1hold 0 vol='(v(o1p)+v(o1n))/2'
rcm1 cm1hold xs1.xota.vctrl 1g
ecm2 cm2hold 0 vol='(v(o2p)+v(o2n))/2'
rcm2 cm2hold xs2.xota.vctrl 1g
* Guesses for every OTA node and the bias diodes, with bp following AVDD. With guesses for only
* some nodes, Newton at ff, 3.6 V, -40 C fell into the latched state with the outputs at AVDD.
.nodeset v(ib1)=0.86 v(ib2)=0.86 v(ib_ref)=0.86 v(ib_cm)=0.86
.nodeset v(xbias.vbp)={vdd-1.0} v(xbias.vcp)={vdd-1.5} v(xbias.vn)=0.83
.nodeset v(xs1.xota.bp)={vdd-1.05} v(xs1.xota.tail)=2.3 v(xs1.xota.d1p)=1.8 v(xs1.xota.d1n)=1.8 v(xs1.xota.s1p)=0.95 v(xs1.xota.s1n)=0.95
+ v(xs1.xota.e1p)=0.45 v(xs1.xota.e1n)=0.45 v(o1p)=1.5 v(o1n)=1.5 v(xs1.xota.vctrl)=1.5 v(xs1.xota.md)=1.0 v(xs1.xota.ct)=2.3
+ v(xs1.xota.vcp)=0.9 v(xs1.xota.vcn)=1.35 v(xs1.xota.nld)=1.0 v(xs1.xota.ns)=2.4 v(xs1.xota.zp)=0.95 v(xs1.xota.zn)=0.95
+ v(xs1.xota.hp)=1.52 v(xs1.xota.hn)=1.52 v(xs1.xota.jp)=1.52 v(xs1.xota.jn)=1.52 v(xs1.xota.kp)=1.52 v(xs1.xota.kn)=1.52
+ v(xs1.xota.rap)=1.52 v(xs1.xota.ran)=1.52 v(xs1.xota.rbp)=1.52 v(xs1.xota.rbn)=1.52 v(xs1.xota.mds)=0.47 v(xs1.xota.nlr)=0.45
.nodeset v(xs2.xota.bp)={vdd-1.05} v(xs2.xota.tail)=2.3 v(xs2.xota.d1p)=1.8 v(xs2.xota.d1n)=1.8 v(xs2.xota.s1p)=0.95 v(xs2.xota.s1n)=0.95
+ v(xs2.xota.e1p)=0.45 v(xs2.xota.e1n)=0.45 v(o2p)=1.5 v(o2n)=1.5 v(xs2.xota.vctrl)=1.5 v(xs2.xota.md)=1.0 v(xs2.xota.ct)=2.3
+ v(xs2.xota.vcp)=0.9 v(xs2.xota.vcn)=1.35 v(xs2.xota.nld)=1.0 v(xs2.xota.ns)=2.4 v(xs2.xota.zp)=0.95 v(xs2.xota.zn)=0.95
+ v(xs2.xota.hp)=1.52 v(xs2.xota.hn)=1.52 v(xs2.xota.jp)=1.52 v(xs2.xota.jn)=1.52 v(xs2.xota.kp)=1.52 v(xs2.xota.kn)=1.52
+ v(xs2.xota.rap)=1.52 v(xs2.xota.ran)=1.52 v(xs2.xota.rbp)=1.52 v(xs2.xota.rbn)=1.52 v(xs2.xota.mds)=0.47 v(xs2.xota.nlr)=0.45
.nodeset v(xs1.xp)=1.5 v(xs1.xn)=1.5 v(xs2.x2p)=1.5 v(xs2.x2n)=1.5

* LOOP PROBE
* The loop gain comes from Blackman's formula at the output port, T = Zdead/Zlive - 1, driven in
* common mode. The dead run grounds both first-stage outputs, which nulls the output stage's
* transconductance. Both common-mode loops pass there, the CMFB and, in the unity phases, the
* path through the input pair's tail, so T is their sum.
iinjp 0 o1p dc 0 ac 1
iinjn 0 o1n dc 0 ac 1
cdead xs1.xota.s1p 0 1e-18
cdeadn xs1.xota.s1n 0 1e-18

.control
set num_threads=1

* SAMPLE
* cph unwraps from the lowest frequency, and at 10 Hz the common-mode loop can start a turn
* away, so each phase margin is folded into -180 to 180 degrees.
op
ac dec 40 10 3g
let zlive = v(o1p)+v(o1n)
alter cdead=1
alter cdeadn=1
ac dec 40 10 3g
let t = (v(o1p)+v(o1n))/ac1.zlive - 1
let tmag = mag(t)
let tph = 180*cph(t)/pi
meas ac fu when tmag=1 fall=last
meas ac phu find tph at=fu
let ugb_sample_mhz = fu/1e6
let pm_sample_deg = 180+phu - 360*floor((360+phu)/360)
echo "ugb_sample_mhz = $&ugb_sample_mhz"
echo "pm_sample_deg = $&pm_sample_deg"
set ugb_sample = $&ugb_sample_mhz
set pm_sample = $&pm_sample_deg

* ADD
alterparam on_s1u=0
alterparam on_c0in=0
alterparam on_c0cm=1
alterparam on_c1fb=1
alterparam on_c1cm=0
reset
op
ac dec 40 10 3g
let zlive = v(o1p)+v(o1n)
alter cdead=1
alter cdeadn=1
ac dec 40 10 3g
let t = (v(o1p)+v(o1n))/ac3.zlive - 1
let tmag = mag(t)
let tph = 180*cph(t)/pi
meas ac fu when tmag=1 fall=last
meas ac phu find tph at=fu
let ugb_add_mhz = fu/1e6
let pm_add_deg = 180+phu - 360*floor((360+phu)/360)
echo "ugb_add_mhz = $&ugb_add_mhz"
echo "pm_add_deg = $&pm_add_deg"
set ugb_add = $&ugb_add_mhz
set pm_add = $&pm_add_deg

* REFUGE
alterparam on_c1fb=0
alterparam on_c1cm=1
alterparam on_c2fb=1
alterparam on_c2cm=0
alterparam on_s2u=0
alterparam on_c3in=0
alterparam on_c3fb=1
reset
op
ac dec 40 10 3g
let zlive = v(o1p)+v(o1n)
alter cdead=1
alter cdeadn=1
ac dec 40 10 3g
let t = (v(o1p)+v(o1n))/ac5.zlive - 1
let tmag = mag(t)
let tph = 180*cph(t)/pi
meas ac fu when tmag=1 fall=last
meas ac phu find tph at=fu
let ugb_refuge_mhz = fu/1e6
let pm_refuge_deg = 180+phu - 360*floor((360+phu)/360)
echo "ugb_refuge_mhz = $&ugb_refuge_mhz"
echo "pm_refuge_deg = $&pm_refuge_deg"
set ugb_refuge = $&ugb_refuge_mhz
set pm_refuge = $&pm_refuge_deg

* STORE
alterparam on_s1u=1
alterparam on_join=0
alterparam on_c1cm=0
alterparam on_c1o2=1
alterparam on_c2fb=0
reset
op
ac dec 40 10 3g
let zlive = v(o1p)+v(o1n)
alter cdead=1
alter cdeadn=1
ac dec 40 10 3g
let t = (v(o1p)+v(o1n))/ac7.zlive - 1
let tmag = mag(t)
let tph = 180*cph(t)/pi
meas ac fu when tmag=1 fall=last
meas ac phu find tph at=fu
let ugb_store_mhz = fu/1e6
let pm_store_deg = 180+phu - 360*floor((360+phu)/360)
echo "ugb_store_mhz = $&ugb_store_mhz"
echo "pm_store_deg = $&pm_store_deg"
set ugb_store = $&ugb_store_mhz
set pm_store = $&pm_store_deg

compose pm_all values $pm_sample $pm_add $pm_refuge $pm_store
let pm_min_deg = vecmin(pm_all)
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
