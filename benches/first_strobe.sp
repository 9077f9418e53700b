AMBRO first trim decision against the settled output at the preset code

.include ../spice/ambro.spice

.param load_ma=1

* SUPPLY AND PINS
* As in the startup deck: 1 mA, 100 pF, slow_trim low.
vvin vin 0 pwl(0 0 0.5u {vdd})
ven en_src 0 pwl(0 0 1u 0 1.1u {vdd})
ren en_src en 1k
vref ref_src 0 {vref}
rref ref_src vref 10k
* The clock starts 100 ns in. An edge in the first nanoseconds, followed by a
* step that the solver rejects, sets the time behind the Icarus co-simulation,
* which then stops with "time reversal".
.param clock_start=100n clock_half=250n
vclk clk_src 0 pulse(0 {vclk} {clock_start} 2n 2n {clock_half - 2n} {2 * clock_half})
rslow slow_trim 0 10k

* CLOCK STOPPED AFTER THE FIRST STROBE
* seen is set within nanoseconds of the first rise of cmp_clk, and stop once the
* bench clock is low again, so the strobe keeps its whole high phase. Both hold
* themselves. The rising edge that would write the next trial code never comes:
* the code stays at 16, busy and the search sink stay on, and vout goes on to its
* settled level at the preset code.
vlatch latch_src 0 1.2
sseen latch_src seen xdut.cmp_clk 0 latch_gate
sseen_hold latch_src seen seen 0 latch_gate
cseen seen 0 1p
rseen seen 0 1g
bstop_set stop_set 0 v = 1.2 * (v(seen) > 0.6) * (v(clk_src) < 0.6)
sstop latch_src stop stop_set 0 latch_gate
sstop_hold latch_src stop stop 0 latch_gate
cstop stop 0 1p
rstop stop 0 1g
.model latch_gate sw vt=0.6 vh=0.05 ron=10k roff=1e12
sclk clk_src clk 0 stop clock_gate
.model clock_gate sw vt=-0.6 vh=0.05 ron=1k roff=1e12
rclk_hold clk 0 100k

xdut vin 0 vout vref en clk slow_trim trim_done trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 ambro

* LOAD
rload vout 0 {1.2k / max(load_ma, 1e-6)}
cload vout 0 100p

* CONTROLLER EDGE CHARGE
* As in the startup deck, and stopped with the clock.
vedge edge 0 pulse(0 1 {clock_start} 1n 1n 0 {clock_half})
bedge vout 0 i = 0.375m * v(edge) * max(v(vout), 0) * (v(stop) < 0.6)

* PIN LOADS
cdone trim_done 0 20f
ccode0 trim_code0 0 20f
ccode1 trim_code1 0 20f
ccode2 trim_code2 0 20f
ccode3 trim_code3 0 20f
ccode4 trim_code4 0 20f

.control
save v(vout) v(xdut.xanalog.fix) v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4) v(xdut.rst_n) v(xdut.cmp_clk)

* RUN
* After the clock stops the solver takes its longest steps, so the long settling
* costs little. What is left of the loop's error at the strobe is mostly cz still
* off the gate's level, which rz cz (28 us) takes out, with an overshoot of the
* fixed tap near 50 us on the way. The settled level is therefore read at 199 to
* 200 us: at tt the fixed tap stood at 0.59802 V at 200 us and 0.59804 V at
* 299 us, in a copy of this deck run to 300 us whose clock stopped before the
* strobe.
tran 5n 200u 0 50n

* FIRST STROBE
* Strobes count from the release of rst_n, as in the startup deck.
meas tran reset_time when v(xdut.rst_n)=0.5 rise=1
meas tran strobe1_at when v(xdut.cmp_clk)=0.6 rise=1 td=$&reset_time
let first_strobe_us = 1e6 * (strobe1_at - reset_time)
* vout and the fixed tap over the 200 ns before the strobe, clear of the clock-edge
* dip, as the startup deck reads vout at each strobe
let before = strobe1_at - 200n
meas tran vout_strobe1_v avg v(vout) from=$&before to=$&strobe1_at
meas tran fix_strobe1_v avg v(xdut.xanalog.fix) from=$&before to=$&strobe1_at

* SETTLED AT THE PRESET CODE
meas tran vout_settled_v avg v(vout) from=199u to=200u
meas tran fix_settled_v avg v(xdut.xanalog.fix) from=199u to=200u
let held_code = (v(trim_code0)[length(time)-1] gt 0.6) + 2 * (v(trim_code1)[length(time)-1] gt 0.6) + 4 * (v(trim_code2)[length(time)-1] gt 0.6) + 8 * (v(trim_code3)[length(time)-1] gt 0.6) + 16 * (v(trim_code4)[length(time)-1] gt 0.6)
print held_code first_strobe_us

* SHORTFALLS
* Positive when the strobe comes before the level is reached. The comparator
* reads the fixed tap, which sits in the same ladder as the regulating tap and
* carries the same lead, so its shortfall is the error of the first decision;
* vout's is larger by the divider's lead, which the decision does not see.
* Without the code held at 16 there is no settled level, and nothing is printed.
if held_code = 16
  let decision_short_pct = 100 * (fix_settled_v - fix_strobe1_v) / fix_settled_v
  let decision_error_pct = abs(decision_short_pct)
  let vout_short_pct = 100 * (vout_settled_v - vout_strobe1_v) / vout_settled_v
  print decision_short_pct decision_error_pct vout_short_pct
else
  echo "first_strobe: the code left 16 after the first strobe, so no settled level was read"
end

* RUN COST
rusage all
.endc

.end
