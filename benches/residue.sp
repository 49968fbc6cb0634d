Sourceprobe one-cycle residue gain on transistors
.param c2_scale=1
.include benches/converter.inc

* Two conversions of +12 mV and -12 mV, each stopped by reset after five cycles, so every decision
* stays 0 while the residue doubles from 8 mV to 128 mV.
.param step=12m
vip_src vip_src 0 pwl(0 0 1u {1.5+step/2} 4u {1.5+step/2} 4.01u {1.5-step/2})
vin_src vin_src 0 pwl(0 0 1u {1.5-step/2} 4u {1.5-step/2} 4.01u {1.5+step/2})
vrst rst_n 0 pwl(0 0 2.45u 0 2.452u {dvdd} 5.8u {dvdd} 5.802u 0 6.05u 0 6.052u {dvdd})
vstart start 0 pwl(0 0 2.75u 0 2.752u {dvdd} 3.0u {dvdd} 3.002u 0 6.35u 0 6.352u {dvdd} 6.6u {dvdd} 6.602u 0)
vtm1 tm1 0 0
vtm0 tm0 0 0

.option gminsteps=0 srcsteps=0 reltol=1e-5
.save v(xadc.o1p) v(xadc.o1n) v(busy) v(c1_fb)

.control
set num_threads=1
tran 0.5n 9.4u
write residue.raw v(xadc.o1p) v(xadc.o1n) v(busy) v(c1_fb)
.endc
.end
