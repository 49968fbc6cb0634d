* comparator: decision time at 1 mV overdrive and kickback on the residue

* SUPPLIES
* Every source ramps up from 0 V, so the operating point is the trivial one.
vavdd avdd 0 pwl(0 0 5n {vdd})
vdvdd dvdd 0 pwl(0 0 5n {dvdd})

* CLOCK
* A late-off driver makes the clock, as in the converter. Decisions are read on the second edge.
vclock clock_source 0 pwl(0 0 20n 0 21n {dvdd} 35n {dvdd} 36n 0 50n 0 51n {dvdd} 65n {dvdd} 66n 0)
rclock clock_source clock_in 1k
xclockbuf clock_dvdd clock_in dvdd 0 sg13g2_buf_1
xclock clock_dvdd clk clkb dvdd avdd 0 lvlup late=1
xclockwire clk 0 cparasitic c=30f

* STAGE 2 OUTPUT
* 500 ohm and 1.5 pF on each side. vshiftp and vshiftn set the input difference.
vresp residue_sourcep 0 pwl(0 0 5n 1.5)
vresn residue_sourcen 0 pwl(0 0 5n 1.5)
vshiftp residue_sourcep shiftedp dc 0
vshiftn residue_sourcen shiftedn dc 0
rresp shiftedp inp 500
rresn shiftedn inn 500
cresp inp 0 1.5p
cresn inn 0 1.5p

* LADDER TAPS
* The taps carry 5 pF of decoupling, because every decision draws about 1.4 fC more
* from the higher tap than from the lower one.
vtaps tap_source 0 pwl(0 0 5n 1.5)
vsplitp tap_source threshold_sourcep dc -0.1
vsplitn tap_source threshold_sourcen dc 0.1
rthp threshold_sourcep thp 1k
rthn threshold_sourcen thn 1k
cthp thp 0 5p
cthn thn 0 5p

* COMPARATOR
xcmp inp inn thp thn clk q avdd 0 comparator
xdown q bit dvdd avdd 0 lvldn

.control
set num_threads=1
save avdd clk q xcmp.senseb inp inn shiftedp shiftedn
set kick_max = 0
set decisions = ( )

* Each threshold is first found by bisection, since charge drawn from the inputs
* and taps moves it by about a millivolt. The overdrive is then taken from there.
* A series source of -x/2 makes a tap x/2 higher, so vsplitp = -0.1 puts thp at 1.6 V.
foreach threshold 0.2 -0.2
  let tap_half = -$threshold/2
  alter vsplitp dc = $&tap_half
  alter vsplitn dc = -$&tap_half
  let bound = $threshold - 16m
  set low = $&bound
  let bound = $threshold + 16m
  set high = $&bound
  repeat 8
    let middle = ($low + $high)/2
    set middle = $&middle
    let shift = -$middle/2
    alter vshiftp dc = $&shift
    alter vshiftn dc = -$&shift
    tran 20p 80n
    meas tran decided max v(q) from=60n to=66n
    if decided gt vecmax(v(avdd))/2
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let trip = ($low + $high)/2
  let trip_error = abs(abs(trip) - 0.2)/1m
  if $threshold gt 0
    set trip_pos_error_mv = $&trip_error
  else
    set trip_neg_error_mv = $&trip_error
  end

  * q rises for 1 mV above the trip point, and the other latch side for 1 mV below it.
  foreach overdrive 1m -1m
    let shift = -($&trip + $overdrive)/2
    alter vshiftp dc = $&shift
    alter vshiftn dc = -$&shift
    tran 20p 80n
    let avdd_half = vecmax(v(avdd))/2
    meas tran clock_edge when v(clk)=$&avdd_half rise=1 td=48n
    if $overdrive gt 0
      meas tran decided when v(q)=$&avdd_half rise=1 td=48n
    else
      meas tran decided when v(xcmp.senseb)=$&avdd_half rise=1 td=48n
    end
    let decision = decided - clock_edge
    set decisions = ( $decisions $&decision )
    let kick = abs(v(inp) - v(shiftedp))
    let kickn = abs(v(inn) - v(shiftedn))
    meas tran kick_p max kick from=15n to=80n
    meas tran kick_n max kickn from=15n to=80n
    compose kicks values $&kick_p $&kick_n $kick_max
    let largest = vecmax(kicks)
    set kick_max = $&largest
    destroy all
  end
end

compose decision_list values $decisions
let decision_ns = vecmax(decision_list)/1n
let kickback_mv = $kick_max/1m
echo "decision_ns = $&decision_ns"
echo "kickback_mv = $&kickback_mv"
echo "trip_pos_error_mv = $trip_pos_error_mv"
echo "trip_neg_error_mv = $trip_neg_error_mv"
.endc
.end
