* Divider, lead capacitor and trim mux: feedback factor of each code

vsupply vin 0 {vdd}
vvout vout 0 1.2 ac 1
vsel0 sel0 0 0
vsel0_n sel0_n 0 {vdd}
vsel1 sel1 0 0
vsel1_n sel1_n 0 {vdd}
vsel2 sel2 0 0
vsel2_n sel2_n 0 {vdd}
vsel3 sel3 0 0
vsel3_n sel3_n 0 {vdd}
vsel4 sel4 0 {vdd}
vsel4_n sel4_n 0 0
vload load 0 0
vsink ip_sink 0 0

.control
set num_threads=1

op
set supply = $&v(vin)
destroy

* TAPS
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  let level0 = (rest - 2 * floor(rest / 2)) * $supply
  let rest = floor(rest / 2)
  let level1 = (rest - 2 * floor(rest / 2)) * $supply
  let rest = floor(rest / 2)
  let level2 = (rest - 2 * floor(rest / 2)) * $supply
  let rest = floor(rest / 2)
  let level3 = (rest - 2 * floor(rest / 2)) * $supply
  let rest = floor(rest / 2)
  let level4 = (rest - 2 * floor(rest / 2)) * $supply
  let other0 = $supply - level0
  let other1 = $supply - level1
  let other2 = $supply - level2
  let other3 = $supply - level3
  let other4 = $supply - level4
  alter vsel0 dc = $&level0
  alter vsel0_n dc = $&other0
  alter vsel1 dc = $&level1
  alter vsel1_n dc = $&other1
  alter vsel2 dc = $&level2
  alter vsel2_n dc = $&other2
  alter vsel3 dc = $&level3
  alter vsel3_n dc = $&other3
  alter vsel4 dc = $&level4
  alter vsel4_n dc = $&other4
  op
  echo "divider_tap $code $&v(fb) $&v(fix) $&i(vvout)"
  destroy
end

* LEAD AND FIXED-TAP FILTER AT CODE 16
alter vsel0 dc = 0
alter vsel0_n dc = $supply
alter vsel1 dc = 0
alter vsel1_n dc = $supply
alter vsel2 dc = 0
alter vsel2_n dc = $supply
alter vsel3 dc = 0
alter vsel3_n dc = $supply
alter vsel4 dc = $supply
alter vsel4_n dc = 0
ac dec 20 1 100meg
meas ac fb_slow find vr(fb) at=1
meas ac fb_fast find vm(fb) at=2e6
meas ac lead_real find vr(fb) at=1e5
meas ac lead_imag find vi(fb) at=1e5
meas ac fix_slow find vm(fix) at=1
let fix_corner = fix_slow / sqrt(2)
meas ac fix_pole when vm(fix)=fix_corner fall=1
echo "divider_lead $&fb_slow $&fb_fast $&lead_real $&lead_imag $&fix_pole"
.endc
