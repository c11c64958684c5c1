Capacitor arrays of the integrator network

* SUPPLY
vsup vdd 0 {vdd}

* PHASES
* Each phase pair follows one enable, so that the .control section can set the switches without
* knowing the supply of the corner.
ven_p1 en_p1 0 dc 1
ven_p1e en_p1e 0 dc 1
ven_p2 en_p2 0 dc 0
ven_p2e en_p2e 0 dc 0
ven_rst en_rst 0 dc 0
bp1 p1 0 v = v(vdd) * v(en_p1)
bp1_b p1_b 0 v = v(vdd) * (1 - v(en_p1))
bp1e p1e 0 v = v(vdd) * v(en_p1e)
bp1e_b p1e_b 0 v = v(vdd) * (1 - v(en_p1e))
bp2 p2 0 v = v(vdd) * v(en_p2)
bp2_b p2_b 0 v = v(vdd) * (1 - v(en_p2))
bp2e p2e 0 v = v(vdd) * v(en_p2e)
bp2e_b p2e_b 0 v = v(vdd) * (1 - v(en_p2e))
brst rst 0 v = v(vdd) * v(en_rst)
brst_b rst_b 0 v = v(vdd) * (1 - v(en_rst))

* PORTS
* Every signal port sits on its own source at 0.9 V. One port at a time is driven with 1 V AC,
* and the current into another port's source is the capacitance between them.
vinp inp 0 dc 0.9 ac 0
vinn inn 0 dc 0.9 ac 0
vdac_p dac_p 0 dc 0.9 ac 0
vdac_n dac_n 0 dc 0.9 ac 0
vvcmi vcmi 0 dc 0.9 ac 0
vvmid vmid 0 dc 0.9 ac 0
vsum1p sum1p 0 dc 0.9 ac 0
vsum1n sum1n 0 dc 0.9 ac 0
vcf1p cf1p 0 dc 0.9 ac 0
vcf1n cf1n 0 dc 0.9 ac 0
vsum2p sum2p 0 dc 0.9 ac 0
vsum2n sum2n 0 dc 0.9 ac 0
vcf2p cf2p 0 dc 0.9 ac 0
vcf2n cf2n 0 dc 0.9 ac 0
voutp outp 0 dc 0.9 ac 0
voutn outn 0 dc 0.9 ac 0

* DEVICE UNDER TEST
xdut vdd 0 inp inn dac_p dac_n vcmi vmid sum1p sum1n cf1p cf1n sum2p sum2n cf2p cf2n outp outn
+ p1e p1e_b p1 p1_b p2e p2e_b p2 p2_b rst rst_b sc_network

.control
set num_threads=1

* PHASE A SET-UP
* Cdac1 and C2s reach their ports through p1 and p1e, and so do the feedback capacitors.
* Each capacitance stays in the plot of its own run, ac1 to ac12 in this order.
alter @vdac_n[acmag] = 1
ac lin 1 1e4 1e4
let cdac1_p = imag(i(vsum1p)) / (2 * pi * 1e4)
alter @vdac_n[acmag] = 0
alter @vdac_p[acmag] = 1
ac lin 1 1e4 1e4
let cdac1_n = imag(i(vsum1n)) / (2 * pi * 1e4)
alter @vdac_p[acmag] = 0
alter @voutn[acmag] = 1
ac lin 1 1e4 1e4
let c2s_p = imag(i(vvcmi)) / (2 * pi * 1e4)
alter @voutn[acmag] = 0
alter @voutp[acmag] = 1
ac lin 1 1e4 1e4
let c2s_n = imag(i(vvcmi)) / (2 * pi * 1e4)
alter @voutp[acmag] = 0
alter @vcf1n[acmag] = 1
ac lin 1 1e4 1e4
let cf1_p = imag(i(vsum1p)) / (2 * pi * 1e4)
alter @vcf1n[acmag] = 0
alter @vcf1p[acmag] = 1
ac lin 1 1e4 1e4
let cf1_n = imag(i(vsum1n)) / (2 * pi * 1e4)
alter @vcf1p[acmag] = 0
alter @vcf2n[acmag] = 1
ac lin 1 1e4 1e4
let cf2_p = imag(i(vsum2p)) / (2 * pi * 1e4)
alter @vcf2n[acmag] = 0
alter @vcf2p[acmag] = 1
ac lin 1 1e4 1e4
let cf2_n = imag(i(vsum2n)) / (2 * pi * 1e4)
alter @vcf2p[acmag] = 0

* PHASE B SET-UP
* Cin1 and C2d reach their input ports through p2, and their summing plates go out through p1e.
alter ven_p1 dc = 0
alter ven_p2 dc = 1
alter @vinn[acmag] = 1
ac lin 1 1e4 1e4
let cin1_p = imag(i(vsum1p)) / (2 * pi * 1e4)
alter @vinn[acmag] = 0
alter @vinp[acmag] = 1
ac lin 1 1e4 1e4
let cin1_n = imag(i(vsum1n)) / (2 * pi * 1e4)
alter @vinp[acmag] = 0
alter @vdac_n[acmag] = 1
ac lin 1 1e4 1e4
let c2d_p = imag(i(vvcmi)) / (2 * pi * 1e4)
alter @vdac_n[acmag] = 0
alter @vdac_p[acmag] = 1
ac lin 1 1e4 1e4
let c2d_n = imag(i(vvcmi)) / (2 * pi * 1e4)
alter @vdac_p[acmag] = 0

* CAPACITANCES
let value = ac9.cin1_p 
echo "cin1_p = $&value"
let value = ac1.cdac1_p 
echo "cdac1_p = $&value"
let value = ac5.cf1_p 
echo "cf1_p = $&value"
let value = ac7.cf2_p 
echo "cf2_p = $&value"
let value = ac3.c2s_p 
echo "c2s_p = $&value"
let value = ac11.c2d_p 
echo "c2d_p = $&value"
let value = ac10.cin1_n 
echo "cin1_n = $&value"
let value = ac2.cdac1_n 
echo "cdac1_n = $&value"
let value = ac6.cf1_n 
echo "cf1_n = $&value"
let value = ac8.cf2_n 
echo "cf2_n = $&value"
let value = ac4.c2s_n 
echo "c2s_n = $&value"
let value = ac12.c2d_n 
echo "c2d_n = $&value"
.endc
.end
