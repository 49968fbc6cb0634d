Common-mode buffer: loop gain and VCM error, fed from the ladder's middle tap

vdd avdd 0 {vdd}
vtop top 0 2.1 ac 1
vbot bot 0 0.9 ac 1
xladder top bot tap3 tap5 tap6 tap7 tap9 0 refladder
xdut tap6 vcm ibias avdd avdd 0 cmbuf

* BIAS
* The buffer takes its current from the bias block, so it follows the corner. The bias has a
* supply source of its own, so idd_ua stays the buffer's, and its other outputs go into diodes
* like their clients' own.
vddb avddb 0 {vdd}
xbias ib_ota1 ib_ota2 ib_ref ibias avddb 0 bias
xdota1 ib_ota1 ib_ota1 0 0 sg13_hv_nmos w=2u l=1u ng=1
xdota2 ib_ota2 ib_ota2 0 0 sg13_hv_nmos w=2u l=1u ng=1
xdref ib_ref ib_ref 0 0 sg13_hv_nmos w=5u l=2u ng=1

* OPERATING POINT
* The PSP devices need a start near the answer for plain Newton to converge.
* Gmin and source stepping are off. ngspice still tries a transient operating
* point when Newton fails, and that shows up as an output far from its input.
.option gminsteps=0 srcsteps=0 itl1=1000
.nodeset v(xbias.vbp)={vdd-1.0} v(xbias.vcp)={vdd-1.5} v(xbias.vn)=0.83
.nodeset v(ibias)=0.88 v(xdut.db)=0.88 v(xdut.vbp)={vdd-1.03} v(xdut.vcn)=1.24 v(xdut.vcp)={vdd-1.5}
.nodeset v(vcm)=1.5 v(xdut.tail)=0.66 v(xdut.d1)=0.9 v(xdut.m1)=0.33 v(xdut.m2)=0.33
.nodeset v(xdut.f1)={vdd-0.41} v(xdut.f2)={vdd-0.41}
.nodeset v(tap3)=1.2 v(tap5)=1.4 v(tap6)=1.5 v(tap7)=1.6 v(tap9)=1.8

.control
set num_threads=1
op
let vcm_error_mv = 1000*abs(v(vcm) - v(tap6))
let idd_ua = -1e6*i(vdd)
set vcm_error_mv = "$&vcm_error_mv"
echo "vcm_error_mv = $&vcm_error_mv"
echo "idd_ua = $&idd_ua"

* LOOP GAIN
* The loop closes inside the cell, so T = H/(1 - H) from the closed-loop gain H.
ac dec 20 1k 1g
let t = v(vcm)/v(tap6)/(1 - v(vcm)/v(tap6))
let mag = db(t)
let ph = 57.29578*cph(t)
meas ac ugb when mag=0
meas ac phase find ph when mag=0
let ugb_mhz = ugb/1e6
let pm_deg = 180 + phase

* A bias point more than 10 mV off its input is not the circuit under test.
if $vcm_error_mv > 10
  let pm_deg = 0
end
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
