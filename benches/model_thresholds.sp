Sourceprobe comparator trip points for the error model

* SUPPLIES
vavdd avdd 0 pwl(0 0 5n {vdd})
vdvdd dvdd 0 pwl(0 0 5n {dvdd})

* CLOCK
* A late-off driver makes the strobe, as in the converter. Decisions are read on the second edge.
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

* LADDER TAPS 5/12 AND 7/12
vtap5 tap5_source 0 pwl(0 0 5n 1.4)
vtap7 tap7_source 0 pwl(0 0 5n 1.6)
rtap5 tap5_source tap5 1k
rtap7 tap7_source tap7 1k
ctap5 tap5 0 5p
ctap7 tap7 0 5p

* COMPARATORS
* Wired as in the converter: comp_hi against tap 7 minus tap 5, comp_lo against the reverse.
xhi inp inn tap7 tap5 clk q_hi avdd 0 comparator
xlo inp inn tap5 tap7 clk q_lo avdd 0 comparator

.control
set num_threads=1
save avdd q_hi q_lo

* Bisection of the input difference from 0 to 0.8 V of either sign, to 0.2 mV. The ends are
* tried first, so a trip point outside that span fails the deck instead of reading as its end.
* A 0.2 ns step limit gave the same trip points as the default 20 ps at ss_cold and ff_hot, in a
* third of the time.
foreach side 1 -1
  let bound = 0.8*$side
  set far = $&bound
  foreach end 0 $far
    let shift = -$end/2
    alter vshiftp dc = $&shift
    alter vshiftn dc = -$&shift
    tran 20p 80n 0 0.2n
    if $side gt 0
      meas tran decided max v(q_hi) from=60n to=66n
    else
      meas tran decided max v(q_lo) from=60n to=66n
    end
    if decided gt vecmax(v(avdd))/2
      set high_at_end = 1
    else
      set high_at_end = 0
    end
    destroy all
    if $end eq 0
      set high_at_zero = $high_at_end
    else
      if $high_at_zero eq $high_at_end
        echo "error: no trip point between 0 and $far V"
        quit 1
      end
    end
  end
  if $side gt 0
    set low = 0
    set high = 0.8
  else
    set low = -0.8
    set high = 0
  end
  repeat 12
    let middle = ($low + $high)/2
    set middle = $&middle
    let shift = -$middle/2
    alter vshiftp dc = $&shift
    alter vshiftn dc = -$&shift
    tran 20p 80n 0 0.2n
    if $side gt 0
      meas tran decided max v(q_hi) from=60n to=66n
    else
      meas tran decided max v(q_lo) from=60n to=66n
    end
    if decided gt vecmax(v(avdd))/2
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let trip = ($low + $high)/2
  if $side gt 0
    echo "threshold_hi = $&trip"
  else
    echo "threshold_lo = $&trip"
  end
end
.endc
.end
