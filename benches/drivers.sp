* drivers: switch order on one rising clock edge

* SUPPLIES
* Every source ramps up from 0 V, so the operating point is the trivial one and the
* shifters settle into the state set by their inputs before the edge at 30 ns.
vavdd avdd 0 pwl(0 0 5n {vdd})
vdvdd dvdd 0 pwl(0 0 5n {dvdd})
vcm cm 0 pwl(0 0 5n 1.5)

* CLOCK EDGE
* Closing controls rise and opening controls fall on the same edge.
vrise rise_source 0 pwl(0 0 30n 0 31n {dvdd})
vfall fall_source 0 pwl(0 0 5n {dvdd} 30n {dvdd} 31n 0)
rrise rise_source rise 1k
rfall fall_source fall 1k

* LOADS
.subckt unity_pair en enb avdd avss cm
x1 cm plate1 en enb avdd avss tgate wn=36u wp=36u l=0.45u
x2 cm plate2 en enb avdd avss tgate wn=36u wp=36u l=0.45u
xc1 plate1 avss cap_cmim w=12.85u l=12.85u
xc2 plate2 avss cap_cmim w=12.85u l=12.85u
xcc en avss cparasitic c=20f    ; OTA cc_hi switch gate
xwire1 en avss cparasitic c=30f
xwire2 enb avss cparasitic c=30f
.ends unity_pair

.subckt plate_pair en enb avdd avss cm
x1 cm plate1 en enb avdd avss tgate wn=6u wp=10u l=0.45u    ; smallest switch pair, the C0 plate switches
x2 cm plate2 en enb avdd avss tgate wn=6u wp=10u l=0.45u
xc1 plate1 avss cap_cmim w=12.85u l=12.85u
xc2 plate2 avss cap_cmim w=12.85u l=12.85u
xwire1 en avss cparasitic c=30f
xwire2 enb avss cparasitic c=30f
.ends plate_pair

* FAST-OFF DRIVERS
xbuf1 in1 fall dvdd 0 sg13g2_buf_1
xdrv1 in1 en1 enb1 dvdd avdd 0 lvlup late=0
xload1 en1 enb1 avdd 0 cm unity_pair
xbuf2 in2 fall dvdd 0 sg13g2_buf_1
xdrv2 in2 en2 enb2 dvdd avdd 0 lvlup late=0
xload2 en2 enb2 avdd 0 cm plate_pair
xbuf3 in3 rise dvdd 0 sg13g2_buf_1
xdrv3 in3 en3 enb3 dvdd avdd 0 lvlup late=0
xload3 en3 enb3 avdd 0 cm unity_pair
xbuf4 in4 rise dvdd 0 sg13g2_buf_1
xdrv4 in4 en4 enb4 dvdd avdd 0 lvlup late=0
xload4 en4 enb4 avdd 0 cm plate_pair

* LATE-OFF DRIVERS
xbuf5 in5 fall dvdd 0 sg13g2_buf_1
xdrv5 in5 en5 enb5 dvdd avdd 0 lvlup late=1
xload5 en5 enb5 avdd 0 cm unity_pair
xbuf6 in6 fall dvdd 0 sg13g2_buf_1
xdrv6 in6 en6 enb6 dvdd avdd 0 lvlup late=1
xload6 en6 enb6 avdd 0 cm plate_pair
xbuf7 in7 rise dvdd 0 sg13g2_buf_1
xdrv7 in7 en7 enb7 dvdd avdd 0 lvlup late=1
xload7 en7 enb7 avdd 0 cm unity_pair
xbuf8 in8 rise dvdd 0 sg13g2_buf_1
xdrv8 in8 en8 enb8 dvdd avdd 0 lvlup late=1
xload8 en8 enb8 avdd 0 cm plate_pair

* LEVEL DOWN
vdecision decision_source 0 pwl(0 0 30n 0 31n {vdd} 50n {vdd} 51n 0)
rdecision decision_source decision 1k
xdown decision bit dvdd avdd 0 lvldn
xcapture bit_buffered bit dvdd 0 sg13g2_buf_1
xwire3 bit 0 cparasitic c=30f

.control
set num_threads=1
save avdd dvdd rise fall decision bit en1 enb1 en2 enb2 en3 enb3 en4 enb4 en5 enb5 en6 enb6 en7 enb7 en8 enb8
tran 20p 70n

* Each time runs from the buffer input crossing DVDD/2 to a gate crossing AVDD/2.
* A switch counts as opening from its first gate crossing and as open from its second,
* and as closing from its first. So E0 is the last crossing of the fast-off openings,
* E1 is bounded by the first and last crossings of the late-off openings, and E2 is
* the first crossing of any closing.
let avdd_half = vecmax(v(avdd))/2
let dvdd_half = vecmax(v(dvdd))/2
meas tran edge when v(rise)=$&dvdd_half rise=1 td=20n
meas tran open1 when v(en1)=$&avdd_half fall=1 td=20n
meas tran open1b when v(enb1)=$&avdd_half rise=1 td=20n
meas tran open2 when v(en2)=$&avdd_half fall=1 td=20n
meas tran open2b when v(enb2)=$&avdd_half rise=1 td=20n
meas tran close3 when v(en3)=$&avdd_half rise=1 td=20n
meas tran close3b when v(enb3)=$&avdd_half fall=1 td=20n
meas tran close4 when v(en4)=$&avdd_half rise=1 td=20n
meas tran close4b when v(enb4)=$&avdd_half fall=1 td=20n
meas tran open5 when v(en5)=$&avdd_half fall=1 td=20n
meas tran open5b when v(enb5)=$&avdd_half rise=1 td=20n
meas tran open6 when v(en6)=$&avdd_half fall=1 td=20n
meas tran open6b when v(enb6)=$&avdd_half rise=1 td=20n
meas tran close7 when v(en7)=$&avdd_half rise=1 td=20n
meas tran close7b when v(enb7)=$&avdd_half fall=1 td=20n
meas tran close8 when v(en8)=$&avdd_half rise=1 td=20n
meas tran close8b when v(enb8)=$&avdd_half fall=1 td=20n

compose fast_open values $&open1 $&open1b $&open2 $&open2b
compose late_open values $&open5 $&open5b $&open6 $&open6b
compose closing values $&close3 $&close3b $&close4 $&close4b $&close7 $&close7b $&close8 $&close8b
let e0 = vecmax(fast_open)
let e1_first = vecmin(late_open)
let e1_last = vecmax(late_open)
let e2 = vecmin(closing)
let last = vecmax(closing)
let e1_minus_e0_ns = (e1_first - e0)/1n
let e2_minus_e1_ns = (e2 - e1_last)/1n
compose ends values $&last $&e1_last $&e0
let delay_max_ns = (vecmax(ends) - edge)/1n

meas tran down_edge_rise when v(decision)=$&avdd_half rise=1 td=20n
meas tran down_edge_fall when v(decision)=$&avdd_half fall=1 td=20n
meas tran down_rise when v(bit)=$&dvdd_half rise=1 td=20n
meas tran down_fall when v(bit)=$&dvdd_half fall=1 td=20n
let down_up = down_rise - down_edge_rise
let down_low = down_fall - down_edge_fall
compose down values $&down_up $&down_low
let lvldn_delay_ns = vecmax(down)/1n

echo "e1_minus_e0_ns = $&e1_minus_e0_ns"
echo "e2_minus_e1_ns = $&e2_minus_e1_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "lvldn_delay_ns = $&lvldn_delay_ns"
.endc
.end
