* AMBRO analog core

.include bias.spice
.include ota.spice
.include pass.spice
.include divider.spice
.include trim_mux.spice
.include shift_latch.spice
.include shift_up.spice
.include shift_down.spice
.include reset_gen.spice
.include comparator.spice

.subckt ambro_analog vin vss vout vref en out gate code0 code1 code2 code3 code4 busy cmp_clk cmp rst_n

* BIAS AND REGULATION LOOP
xbias vin vss en ready ip_ota ip_cmp ip_sink ip_rst ip_shu1 ip_shu2 bias
xota vin vss en vref fb out vout ip_ota ota
xpass vin vss vout gate ready good pass

* FEEDBACK
xdivider vout vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 fix load ip_sink divider

* LEAD ACROSS THE UPPER RUN
* A zero and a pole an octave apart near 50 kHz and 100 kHz, where the board
* capacitor's output pole meets the gate pole. The capacitor sits on the top of
* the tap ladder rather than on fb, so the mux tree keeps its small load.
xcff t0 vout cap_cmim w=82u l=82u ; 10 pF, bottom plate on vout

xmux vss vout t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ sel0 sel0_n sel1 sel1_n sel2 sel2_n sel3 sel3_n sel4 sel4_n fb trim_mux

* CODE LATCHES
* Bit 4 enters inverted and leaves swapped, so the forced state of every latch gives code 16.
xlatch0 vin vss vout code0 load ready sel0 sel0_n shift_latch
xlatch1 vin vss vout code1 load ready sel1 sel1_n shift_latch
xlatch2 vin vss vout code2 load ready sel2 sel2_n shift_latch
xlatch3 vin vss vout code3 load ready sel3 sel3_n shift_latch
xinvert4 code4_n code4 vout vss sg13g2_inv_1
xlatch4 vin vss vout code4_n load ready sel4_n sel4 shift_latch

* SEARCH CONTROL
xload vin vss vout busy ready ip_shu1 load shift_up
xstrobe vin vss vout cmp_clk ready ip_shu2 strobe shift_up
xcomparator vin vss fix vref strobe ip_cmp above comparator
xresult vout vss above cmp shift_down

* SUPPLY FEED-FORWARD INTO THE LADDER
* VIN ripple coupled into the fixed tap reaches fb through the ladder and
* cancels part of the loop's own supply ripple at 10 kHz: without it the PSRR at
* slow_cold is 39.2 dB, with it 45.2 dB. A larger capacitor cancels more at
* slow_cold, towards a null near 18 um of side (trim notes).
xcrip fix vin cap_cmim w=13u l=13u ; 250 fF, well short of the deepest cancellation at slow_cold
xreset vin vss vout ready ip_rst rst_n good reset_gen

.ends
