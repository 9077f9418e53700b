* Settled state of the analog core at code 16, for the operating-point guesses of
* the AC and step benches. Run by tools/gen_nodeset.tcl, not by signoff, which
* sets the load current settle_ma (in mA) and the corner.

.include ../spice/ambro_analog.spice

* SUPPLY AND REFERENCE
vsupply vin 0 pwl(0 0 2u {vdd})
vreference vref_source 0 {vref}
rreference vref_source vref 10k

* CODE 16, SEARCH IDLE
* While ready is low every latch is forced to the state of code 16; busy stays low.
vlow low 0 0
vhigh high 0 {vclk}
rcode0 low code0 1k
rcode1 low code1 1k
rcode2 low code2 1k
rcode3 low code3 1k
rcode4 high code4 1k
rbusy low busy 1k
rstrobe low cmp_clk 1k

xdut vin 0 vout vref vin gate gate code0 code1 code2 code3 code4 busy cmp_clk cmp rst_n ambro_analog

* LOAD
rload vout 0 {1.2k / settle_ma} ; no current while VIN is still low
con_chip vout 0 100p

.control
set filetype=ascii
* Output only at each 10 ns; the solver still takes its own steps, at most
* 5 ns, without which fast_hot at 20 mA stops with "timestep too small" when
* ready releases the gate.
option interp
tran 10n 25u 0 5n
write settle.raw
.endc

.end
