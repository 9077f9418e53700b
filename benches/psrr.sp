* Supply rejection at 10 kHz, 20 mA, 100 pF, with the loop closed and opened

.include ../spice/ambro_analog.spice

* SUPPLY AND REFERENCE
vsupply vin 0 dc {vdd} ac 1
vreference vref_source 0 {vref}
rreference vref_source vref 10k

* CODE 16, SEARCH IDLE
vlow low 0 0
vhigh high 0 {vclk}
rcode0 low code0 1k
rcode1 low code1 1k
rcode2 low code2 1k
rcode3 low code3 1k
rcode4 high code4 1k
rbusy low busy 1k
rstrobe low cmp_clk 1k

xdut vin 0 vout vref vin out gate code0 code1 code2 code3 code4 busy cmp_clk cmp rst_n ambro_analog

* LOOP BREAK
* The wire from the amplifier output to the pass gate, as in the loop bench.
* Closed it is 1 pH. Opened it is 1 MH: the operating point is the same, and
* at 10 kHz the gate then sits on its own capacitances to VIN and vout.
lbreak out gate 1p

* LOAD
iload vout 0 20m
con_chip vout 0 100p

* OPERATING POINT
* First guesses of every node at code 16, typed out by tools/gen_nodeset.tcl
* (every latch low gives code 16: bit 4 enters inverted and leaves swapped).
* The 1 TOhm shunt on each node (rshunt, in the configuration's options)
* lets the solver through the nodes that only leakage defines while the
* comparator and the search are idle.
.param guess_vin={vdd} guess_ma=20
.include nodeset.inc
.nodeset v(vout)={guess_vout} v(gate)={guess_gate} v(out)={guess_gate}

.control
save v(vout) v(xdut.load) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel4_n)
op
let sink_enable = v(xdut.load)
let code_low = v(xdut.sel0) + v(xdut.sel1) + v(xdut.sel2) + v(xdut.sel3) + v(xdut.sel4_n)
let code_high = v(xdut.sel4)
set sink_level = "$&sink_enable"
set low_level = "$&code_low"
set high_level = "$&code_high"

ac dec 10 1k 100k
meas ac gain_10k find vdb(vout) at=10k
* Each AC run makes a new plot, so the figure is carried over as a string.
set closed_db = "$&gain_10k"
alter lbreak 1e6
ac dec 10 1k 100k
meas ac gain_open_10k find vdb(vout) at=10k

* The search sink must be off and the code 16, or the load and the loop are
* not the bench's.
if $sink_level < 0.5 and $low_level < 1.0 and $high_level > 1.0
  let psrr_10k_db = -$closed_db
  let psrr_open_10k_db = -gain_open_10k
  print psrr_10k_db psrr_open_10k_db
else
  echo "psrr: search sink enabled or code not 16 at the operating point"
end

* RUN COST
rusage all
.endc

.end
