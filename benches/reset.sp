Both stages held 20 us in reset after a supply ramp, then the first phases of a conversion
.include cells/stage2.spice

* Phase edges, on rising clock edges: cm_preset falls, then one idle clock, sample, add and refuge.
.param t_ramp=2u t_release=22.0u t_sample=22.2u t_add=22.4u t_refuge=22.6u
.param vdiff=10m

* SUPPLY, REFERENCES AND BIAS
* Every source rises from 0 V with AVDD, so the operating point is the trivial one at zero.
vdd avdd 0 pwl(0 0 {t_ramp} {vdd})
vcm_src vcm_pin 0 pwl(0 0 {t_ramp} 1.5)
rcm vcm_pin vcm 100
vrefp vrefp 0 pwl(0 0 {t_ramp} 2.1)
vrefn vrefn 0 pwl(0 0 {t_ramp} 0.9)
vtap3 tap3 0 pwl(0 0 {t_ramp} 1.2)
vtap9 tap9 0 pwl(0 0 {t_ramp} 1.8)
xbias ib1 ib2 ib_ref ib_cm avdd 0 bias
xdref ib_ref ib_ref 0 0 sg13_hv_nmos w=5u l=2u ng=1    ; the reference and common-mode buffers' diodes
xdcm ib_cm ib_cm 0 0 sg13_hv_nmos w=5u l=2u ng=1

* INPUT THROUGH 1 KOHM
vip_src vip_src 0 pwl(0 0 {t_ramp} {1.5+vdiff/2})
vin_src vin_src 0 pwl(0 0 {t_ramp} {1.5-vdiff/2})
rinp vip_src vip 1k
rinn vin_src vin 1k

* SWITCH CONTROLS
* Each control is a 0 to 1 V pattern scaled by AVDD, so the gates follow the supply ramp. On every
* phase edge the summing-node switches open in 1 ns, the plate switches 5 ns later and the new
* switches close 5 ns after that, as the fast-off and late-off drivers order them.
.subckt control pattern en enb avdd
ben en 0 v=v(avdd)*v(pattern)
benb enb 0 v=v(avdd)*(1-v(pattern))
.ends control

vp_s1u p_s1u 0 pwl(0 1 {t_add} 1 {t_add+1n} 0)
vp_join p_join 0 1
vp_c0in p_c0in 0 pwl(0 0 {t_sample+10n} 0 {t_sample+11n} 1 {t_add+5n} 1 {t_add+6n} 0)
vp_c0cm p_c0cm 0 pwl(0 1 {t_sample+5n} 1 {t_sample+6n} 0 {t_add+10n} 0 {t_add+11n} 1)
vp_off p_off 0 0
vp_c1fb p_c1fb 0 pwl(0 0 {t_add+10n} 0 {t_add+11n} 1 {t_refuge+5n} 1 {t_refuge+6n} 0)
vp_c1cm p_c1cm 0 pwl(0 1 {t_add+5n} 1 {t_add+6n} 0 {t_refuge+10n} 0 {t_refuge+11n} 1)
vp_c2fb p_c2fb 0 pwl(0 0 {t_refuge+10n} 0 {t_refuge+11n} 1)
vp_c2cm p_c2cm 0 pwl(0 1 {t_refuge+5n} 1 {t_refuge+6n} 0)
vp_s2u p_s2u 0 pwl(0 1 {t_refuge} 1 {t_refuge+1n} 0)
vp_c3in p_c3in 0 pwl(0 1 {t_refuge+5n} 1 {t_refuge+6n} 0)
vp_c3fb p_c3fb 0 pwl(0 0 {t_refuge+10n} 0 {t_refuge+11n} 1)

xs1u p_s1u s1u s1u_b avdd control
xjoin p_join join join_b avdd control
xc0in p_c0in c0in c0in_b avdd control
xc0cm p_c0cm c0cm c0cm_b avdd control
xc0tp p_off c0tp c0tp_b avdd control
xc0tn p_off c0tn c0tn_b avdd control
xc0rp p_off c0rp c0rp_b avdd control
xc0rn p_off c0rn c0rn_b avdd control
xc1fb p_c1fb c1fb c1fb_b avdd control
xc1cm p_c1cm c1cm c1cm_b avdd control
xc1o2 p_off c1o2 c1o2_b avdd control
xc2fb p_c2fb c2fb c2fb_b avdd control
xc2cm p_c2cm c2cm c2cm_b avdd control
xs2u p_s2u s2u s2u_b avdd control
xc3in p_c3in c3in c3in_b avdd control
xc3fb p_c3fb c3fb c3fb_b avdd control

* COMMON-MODE FEEDBACK CLOCKS AND PRESET
* cm1 and cm2 run at 5 MHz through reset, with 2 ns between them so the refresh capacitors never
* join VCM to an output.
vp_cm1 p_cm1 0 pulse(0 1 2n 1n 1n 97n 200n)
vp_cm2 p_cm2 0 pulse(0 1 102n 1n 1n 97n 200n)
vp_preset p_preset 0 pwl(0 1 {t_release+5n} 1 {t_release+6n} 0)
xcm1 p_cm1 cm1 cm1_b avdd control
xcm2 p_cm2 cm2 cm2_b avdd control
xpreset p_preset cm_preset cm_preset_b avdd control

* UNITY-PHASE CLAMPS
* Closed in the first half of each unity clock after the preset, as the sequencer drives them
bclamp1 p_clamp1 0 v=(1-v(p_preset))*v(p_s1u)*v(p_cm1)
bclamp2 p_clamp2 0 v=(1-v(p_preset))*v(p_s2u)*v(p_cm1)
xclamp1 p_clamp1 clamp1 clamp1_b avdd control
xclamp2 p_clamp2 clamp2 clamp2_b avdd control

* STAGES
xs1 vip vin vcm vrefp vrefn tap3 tap9 o2p o2n o1p o1n
+ s1u s1u_b join join_b c0in c0in_b c0cm c0cm_b c0tp c0tp_b c0tn c0tn_b c0rp c0rp_b c0rn c0rn_b c1fb c1fb_b c1cm c1cm_b c1o2 c1o2_b c2fb c2fb_b c2cm c2cm_b
+ cm1 cm2 cm_preset clamp1 ib1 avdd 0 stage1
xs2 o1p o1n o2p o2n vcm s2u s2u_b c3in c3in_b c3fb c3fb_b cm1 cm2 cm_preset clamp2 ib2 avdd 0 stage2
ccmpp o2p 0 100f ; two comparators
ccmpn o2n 0 100f

.option gminsteps=0 srcsteps=0
.save v(o1p) v(o1n) v(o2p) v(o2n) v(avdd)

.control
set num_threads=1
tran 20n 22.8u

* COMMON MODE AT THE END OF RESET
* Worst deviation from 1.5 V over the last clock before cm_preset falls.
let cm1 = (v(o1p)+v(o1n))/2 - 1.5
let cm2 = (v(o2p)+v(o2n))/2 - 1.5
meas tran cm1_high max cm1 from=21.8u to=22.0u
meas tran cm1_low min cm1 from=21.8u to=22.0u
meas tran cm2_high max cm2 from=21.8u to=22.0u
meas tran cm2_low min cm2 from=21.8u to=22.0u
* The larger of two sizes as (a + b + |a - b|)/2, because compose reads a negative second value
* as a subtraction.
let cm1_up = abs(cm1_high)
let cm1_down = abs(cm1_low)
let cm2_up = abs(cm2_high)
let cm2_down = abs(cm2_low)
let reset_cm1_error_mv = 1e3*(cm1_up + cm1_down + abs(cm1_up - cm1_down))/2
let reset_cm2_error_mv = 1e3*(cm2_up + cm2_down + abs(cm2_up - cm2_down))/2
let reset_cm_error_mv = (reset_cm1_error_mv + reset_cm2_error_mv + abs(reset_cm1_error_mv - reset_cm2_error_mv))/2

* FIRST RESIDUE
* Read 2 ns before add ends, against alpha times the 10 mV input, alpha = C0/C1 = 2/3.
let residue1 = v(o1p)-v(o1n)
let residue2 = v(o2p)-v(o2n)
meas tran first_residue find residue1 at=22.598u
meas tran stage2_hold find residue2 at=22.798u
let first_residue_mv = 1e3*first_residue
let first_residue_error_mv = abs(first_residue_mv - 1e3*(2/3)*10m)
let stage2_hold_mv = 1e3*stage2_hold

echo "reset_cm1_error_mv = $&reset_cm1_error_mv"
echo "reset_cm2_error_mv = $&reset_cm2_error_mv"
echo "reset_cm_error_mv = $&reset_cm_error_mv"
echo "first_residue_mv = $&first_residue_mv"
echo "first_residue_error_mv = $&first_residue_error_mv"
echo "stage2_hold_mv = $&stage2_hold_mv"
rusage all
.endc
.end
