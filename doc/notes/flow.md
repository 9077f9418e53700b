# Controller flow notes

The trim controller (rtl/trim_ctrl.sv) goes through the kit's stock OpenROAD flow, ORFS on the
ihp-sg13g2 platform, by one Tcl script, flow/trim_ctrl.tcl. The script writes the flow's config.mk
into the folder it is given, runs the flow there with WORK_HOME in the same folder, and then times
the routed design in OpenSTA (openroad) at the slow and at the fast corner. Nothing is written
under the flow's own folder or in the sources. `make flow` runs it into build/flow, and the bench
`flow` of signoff/ambro.toml runs it in the folder that signoff gives it.

## Constraints

The constraints are in flow/trim_ctrl.sdc and are read by both the flow and the timing runs.

| Item | Value | Why |
|---|---|---|
| clk | 500 ns (2 MHz) | the chip's trim clock |
| cmp_clk | combinational generated clock on the port, from clk | clk gated by strobe_enable and forwarded to the comparator |
| cmp, slow_trim | input delay 100 ns max, 0 min | a fifth of the period outside |
| code, busy, done | output delay 100 ns max, 0 min, 10 fF load | a fifth of the period outside |
| rst_n | max delay 250 ns, ignoring clock latency, no hold check | asserted and released with no relation to clk |
| inputs | driven by sg13g2_buf_2 | |
| derate | 0.95 early, 1.05 late | the specification's 5% |

The flow repairs against the same derate that the slack figures are measured with. The period
stays in a variable named clk_period, because the platform takes the clock period for ABC from the
SDC's first `set clk_period` or `-period` number.

## Flow settings

- CORNERS = slow fast, with SLOW_LIB_FILES and FAST_LIB_FILES set to the kit's sg13g2_stdcell
  Liberty slow_1p08V_125C and fast_1p32V_m40C, so that placement, clock tree and routing repair
  both corners. HOLD_SLACK_MARGIN is 0.1 ns.
- CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100, because Liberty's fanout limit of 8 holds on
  the clock tree too.
- Metal1 to Metal5 tracks at 0.48 um in x and 0.42 um in y (flow/tracks.tcl), the cells' own grid,
  and a global routing layer adjustment of 0.3 (flow/fastroute.tcl).
- FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2, with no decap cells.
- Synthesis reads the SystemVerilog with read_slang (SYNTH_HDL_FRONTEND = slang).
- CORE_UTILIZATION 40, PLACE_DENSITY 0.6, OR_SEED 1. NUM_CORES comes from the environment and
  is 2 when unset.

## Measurement

After the flow, one openroad session for each corner reads the kit's Liberty of that corner,
6_final.odb, the SDC and 6_final.spef (OpenRCX, written by the flow's last step), propagates the
clocks and sets the 5% derate. The worst path of every path group is reported with
report_checks, so recovery and removal on the asynchronous reset count as well. One corner a
session keeps the generated clock's latency from mixing the two libraries.

The script prints these figures, one a line as `name = number`:

| Figure | Source |
|---|---|
| route_violations | detailedroute__route__drc_errors in the detailed router's metrics (5_2_route.json), the count after its last iteration |
| setup_slack_slow_ns, setup_slack_fast_ns | least slack of the max paths at that corner |
| hold_slack_slow_ns, hold_slack_fast_ns | least slack of the min paths at that corner |

The script exits non-zero and prints no figure when the flow fails, a file is missing, or a
report line cannot be read. A report must state its time unit as 1ns, hold paths of the expected
type only, and have a slack sign that agrees with MET or VIOLATED. The parsing (flow/reports.tcl)
has its own tests in tests/flow.test.

## Results

From `signoff sim signoff/ambro.toml flow --corner tt` on the routed layout with extracted
parasitics. Two runs gave the same figures.

| Row | Limit | Figure | Status |
|---|---|---|---|
| flow_violations | at most 0 | 0 | met |
| flow_setup_slow | at least 0 ns | 149.16 ns | met |
| flow_hold_slow | at least 0 ns | 0.361 ns | met |
| flow_setup_fast | at least 0 ns | 149.66 ns | met |
| flow_hold_fast | at least 0 ns | 0.159 ns | met |

The worst setup path runs from slow_trim to strobe_enable, which is clocked on the falling edge,
so it has half a period less the input delay. The worst hold path runs from slow_trim to a state
register, behind a delay cell that the flow added.

| Design | Value |
|---|---|
| cells after synthesis | 134 (2175 um2), of which 25 registers |
| cells after routing, fill aside | 161 (2433 um2): 9 clock buffers, 4 clock inverters, 17 repair buffers |
| fill cells | 808 |
| core | 73.4 um by 71.8 um, 46% used |
| die | 108.7 um by 108.7 um, with the platform's 17.5 um core margin for the supply ring |

One whole bench run on 2 cores took 97 s of wall time and 138 s of CPU time (122 s user, 16 s
system), measured with /usr/bin/time around `signoff sim` while the machine was shared with other
runs. Detailed routing takes 46 s of it. A direct run (`tclsh flow/trim_ctrl.tcl build/flow`)
took 121 s of wall time and 172 s of CPU time.

## Traps met

- The kit's stdcell Liberty is revision 0.1.4, and the platform's own copy is 0.1.3, with the
  same cells. The flow's synthesis and typical corner use the platform's copy, while repair at
  slow and fast and our slack figures use the kit's.
- OpenSTA infers no clock-gating check on the AND gate that makes cmp_clk, even with
  sta_gated_clock_checks_enabled set, so the five figures do not cover it. On the run above,
  report_arrival at the gate (5% derate) shows the enable changing 0.18 ns after the falling
  clock reaches the gate at fast (250.29 ns against 250.11 ns) and 0.41 ns after at slow, and
  settling about 250 ns before the next rising edge. This margin is read from that report alone
  and is not checked in CI.
- check_setup reports rst_n without an input delay (it has its max delay instead), and cmp_clk as
  an unconstrained output, because it carries the forwarded clock.
- The clock tree builder treats the gate as a clock sink of its own and warns that the cmp_clk
  net already has the output buffer (CTS-0105).
