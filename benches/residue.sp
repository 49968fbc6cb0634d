Sourceprobe one-cycle residue gain on transistors
.param c2_scale=1
.include benches/converter.inc

* Two conversions of +12 mV and -12 mV, each stopped by reset after five cycles, so every decision
* stays 0 while the residue doubles from 8 mV to 128 mV.
.param step=12m
vip_src vip_src 0 pwl(0 {1.5+step/2} 2u {1.5+step/2} 2.01u {1.5-step/2})
vin_src vin_src 0 pwl(0 {1.5-step/2} 2u {1.5-step/2} 2.01u {1.5+step/2})
vrst rst_n 0 pwl(0 0 450n 0 452n {dvdd} 3.8u {dvdd} 3.802u 0 4.05u 0 4.052u {dvdd})
vstart start 0 pwl(0 0 750n 0 752n {dvdd} 1.0u {dvdd} 1.002u 0 4.35u 0 4.352u {dvdd} 4.6u {dvdd} 4.602u 0)
vtm1 tm1 0 0
vtm0 tm0 0 0

.option gminsteps=0 srcsteps=0 reltol=1e-5
.save v(xadc.o1p) v(xadc.o1n) v(busy) v(c1_fb)

.control
set num_threads=1
tran 0.5n 7.4u
write residue.raw v(xadc.o1p) v(xadc.o1n) v(busy) v(c1_fb)
.endc
.end
