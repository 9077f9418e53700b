* Typed out by tools/gen_divider.tcl. Edit the script, not this file.
.subckt trim_mux vss vout t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b fb

* LEVEL 0
Xswitch0_0 t0 s0b stage1_0 vss sg13_hv_nmos w=1u l=0.45u ; gates swing to VIN, so VGS stays above 1.9 V
Xswitch0_1 t1 s0 stage1_0 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_2 t2 s0b stage1_1 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_3 t3 s0 stage1_1 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_4 t4 s0b stage1_2 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_5 t5 s0 stage1_2 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_6 t6 s0b stage1_3 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_7 t7 s0 stage1_3 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_8 t8 s0b stage1_4 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_9 t9 s0 stage1_4 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_10 t10 s0b stage1_5 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_11 t11 s0 stage1_5 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_12 t12 s0b stage1_6 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_13 t13 s0 stage1_6 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_14 t14 s0b stage1_7 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_15 t15 s0 stage1_7 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_16 t16 s0b stage1_8 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_17 t17 s0 stage1_8 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_18 t18 s0b stage1_9 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_19 t19 s0 stage1_9 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_20 t20 s0b stage1_10 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_21 t21 s0 stage1_10 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_22 t22 s0b stage1_11 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_23 t23 s0 stage1_11 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_24 t24 s0b stage1_12 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_25 t25 s0 stage1_12 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_26 t26 s0b stage1_13 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_27 t27 s0 stage1_13 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_28 t28 s0b stage1_14 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_29 t29 s0 stage1_14 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_30 t30 s0b stage1_15 vss sg13_hv_nmos w=1u l=0.45u
Xswitch0_31 t31 s0 stage1_15 vss sg13_hv_nmos w=1u l=0.45u

* LEVEL 1
Xswitch1_0 stage1_0 s1b stage2_0 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_1 stage1_1 s1 stage2_0 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_2 stage1_2 s1b stage2_1 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_3 stage1_3 s1 stage2_1 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_4 stage1_4 s1b stage2_2 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_5 stage1_5 s1 stage2_2 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_6 stage1_6 s1b stage2_3 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_7 stage1_7 s1 stage2_3 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_8 stage1_8 s1b stage2_4 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_9 stage1_9 s1 stage2_4 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_10 stage1_10 s1b stage2_5 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_11 stage1_11 s1 stage2_5 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_12 stage1_12 s1b stage2_6 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_13 stage1_13 s1 stage2_6 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_14 stage1_14 s1b stage2_7 vss sg13_hv_nmos w=1u l=0.45u
Xswitch1_15 stage1_15 s1 stage2_7 vss sg13_hv_nmos w=1u l=0.45u

* LEVEL 2
Xswitch2_0 stage2_0 s2b stage3_0 vss sg13_hv_nmos w=1u l=0.45u
Xswitch2_1 stage2_1 s2 stage3_0 vss sg13_hv_nmos w=1u l=0.45u
Xswitch2_2 stage2_2 s2b stage3_1 vss sg13_hv_nmos w=1u l=0.45u
Xswitch2_3 stage2_3 s2 stage3_1 vss sg13_hv_nmos w=1u l=0.45u
Xswitch2_4 stage2_4 s2b stage3_2 vss sg13_hv_nmos w=1u l=0.45u
Xswitch2_5 stage2_5 s2 stage3_2 vss sg13_hv_nmos w=1u l=0.45u
Xswitch2_6 stage2_6 s2b stage3_3 vss sg13_hv_nmos w=1u l=0.45u
Xswitch2_7 stage2_7 s2 stage3_3 vss sg13_hv_nmos w=1u l=0.45u

* LEVEL 3
Xswitch3_0 stage3_0 s3b stage4_0 vss sg13_hv_nmos w=1u l=0.45u
Xswitch3_1 stage3_1 s3 stage4_0 vss sg13_hv_nmos w=1u l=0.45u
Xswitch3_2 stage3_2 s3b stage4_1 vss sg13_hv_nmos w=1u l=0.45u
Xswitch3_3 stage3_3 s3 stage4_1 vss sg13_hv_nmos w=1u l=0.45u

* LEVEL 4
Xswitch4_0 stage4_0 s4b fb vss sg13_hv_nmos w=1u l=0.45u
Xswitch4_1 stage4_1 s4 fb vss sg13_hv_nmos w=1u l=0.45u

* FEEDBACK DIVIDER
* The bottom plates sit on vout and vss to keep their parasitics off fb.
Xfb_upper fb vout cap_cmim w=25.8u l=25.8u ; 1 pF, flat feedback factor above 0.5 MHz
Xfb_lower fb vss cap_cmim w=25.8u l=25.8u ; 1 pF

* WIRE LOADS
Cwire_stage1_0 stage1_0 vss 2f
Cwire_stage1_1 stage1_1 vss 2f
Cwire_stage1_2 stage1_2 vss 2f
Cwire_stage1_3 stage1_3 vss 2f
Cwire_stage1_4 stage1_4 vss 2f
Cwire_stage1_5 stage1_5 vss 2f
Cwire_stage1_6 stage1_6 vss 2f
Cwire_stage1_7 stage1_7 vss 2f
Cwire_stage1_8 stage1_8 vss 2f
Cwire_stage1_9 stage1_9 vss 2f
Cwire_stage1_10 stage1_10 vss 2f
Cwire_stage1_11 stage1_11 vss 2f
Cwire_stage1_12 stage1_12 vss 2f
Cwire_stage1_13 stage1_13 vss 2f
Cwire_stage1_14 stage1_14 vss 2f
Cwire_stage1_15 stage1_15 vss 2f
Cwire_stage2_0 stage2_0 vss 2f
Cwire_stage2_1 stage2_1 vss 2f
Cwire_stage2_2 stage2_2 vss 2f
Cwire_stage2_3 stage2_3 vss 2f
Cwire_stage2_4 stage2_4 vss 2f
Cwire_stage2_5 stage2_5 vss 2f
Cwire_stage2_6 stage2_6 vss 2f
Cwire_stage2_7 stage2_7 vss 2f
Cwire_stage3_0 stage3_0 vss 2f
Cwire_stage3_1 stage3_1 vss 2f
Cwire_stage3_2 stage3_2 vss 2f
Cwire_stage3_3 stage3_3 vss 2f
Cwire_stage4_0 stage4_0 vss 2f
Cwire_stage4_1 stage4_1 vss 2f
Cwire_fb fb vss 20f ; route to the amplifier input
* Each select pair runs along the switches of its level and back to its latch.
Cwire_s0 s0 vss 30f
Cwire_s0b s0b vss 30f
Cwire_s1 s1 vss 20f
Cwire_s1b s1b vss 20f
Cwire_s2 s2 vss 15f
Cwire_s2b s2b vss 15f
Cwire_s3 s3 vss 10f
Cwire_s3b s3b vss 10f
Cwire_s4 s4 vss 8f
Cwire_s4b s4b vss 8f
.ends trim_mux
