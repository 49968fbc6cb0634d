Sourceprobe one-cycle residue gain on transistors
.param c2_scale=1
.include benches/converter.inc

* CAPACITOR RATIO
* Stage 1 takes no parameter, so a ratio run adds a cap_cmim by hierarchical name in both halves:
* across C2 for c2_scale above 1, across C1 for c2_scale below 1, sized by area so that C2/C1
* is c2_scale.
.param unit_side=12.85u
.if (c2_scale > 1)
xc2extra_p xadc.xstage1.c2tp xadc.xstage1.c2p cap_cmim w={unit_side*sqrt(6*(c2_scale-1))} l={unit_side*sqrt(6*(c2_scale-1))}
xc2extra_n xadc.xstage1.c2tn xadc.xstage1.c2n cap_cmim w={unit_side*sqrt(6*(c2_scale-1))} l={unit_side*sqrt(6*(c2_scale-1))}
.elseif (c2_scale < 1)
xc1extra_p xadc.xstage1.xp xadc.xstage1.c1p cap_cmim w={unit_side*sqrt(6*(1/c2_scale-1))} l={unit_side*sqrt(6*(1/c2_scale-1))}
xc1extra_n xadc.xstage1.xn xadc.xstage1.c1n cap_cmim w={unit_side*sqrt(6*(1/c2_scale-1))} l={unit_side*sqrt(6*(1/c2_scale-1))}
.endif

* Two conversions of +12 mV and -12 mV, each stopped by reset after five cycles, so every decision
* stays 0 while the residue doubles from 8 mV to 128 mV.
.param step=12m
vip_src vip_src 0 pwl(0 0 0.4u {1.5+step/2} 2.5u {1.5+step/2} 2.51u {1.5-step/2})
vin_src vin_src 0 pwl(0 0 0.4u {1.5-step/2} 2.5u {1.5-step/2} 2.51u {1.5+step/2})
vrst rst_n 0 pwl(0 0 0.85u 0 0.852u {dvdd} 4.2u {dvdd} 4.202u 0 4.45u 0 4.452u {dvdd})
vstart start 0 pwl(0 0 1.15u 0 1.152u {dvdd} 1.4u {dvdd} 1.402u 0 4.75u 0 4.752u {dvdd} 5.0u {dvdd} 5.002u 0)
vtm1 tm1 0 0
vtm0 tm0 0 0

* reltol=5e-4 moved the gain error by at most 22 ppm from reltol=1e-4, in two thirds of the time.
.option gminsteps=0 srcsteps=0 reltol=5e-4
.save v(xadc.o1p) v(xadc.o1n) v(busy) v(c1_fb)

.control
set num_threads=1
tran 5n 7.8u
write residue.raw v(xadc.o1p) v(xadc.o1n) v(busy) v(c1_fb)
.endc
.end
