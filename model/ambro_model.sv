// Real-number model of the AMBRO regulator with its trim controller.
`timescale 1ns / 1ps

module ambro_model #(
    parameter        PARAMETERS   = "",       // parameter file from block runs; empty gives typical values
    parameter real   FIX_OFFSET   = 0.0,      // V added to the fixed tap at the comparator input
    parameter real   C_BOARD      = 0.0,      // F on the board
    parameter real   C_CHIP       = 100e-12,  // F on the chip beside the IP
    parameter real   R_BOARD      = 0.22,     // Ohm, 20 mOhm ESR plus 0.2 Ohm of bond and trace
    parameter real   CLOCK_CHARGE = 0.45e-12, // C drawn from vout by the controller at each clock edge
    parameter int    STEP_NS      = 1         // ns between solutions; longer only for slow runs with a board capacitor
) (
    input  real        vin,
    input  real        vref,
    input  real        iload,  // A drawn from vout
    output real        vout,
    input  logic       en,
    input  logic       clk,
    input  logic       slow_trim,
    output logic       trim_done,
    output logic [4:0] trim_code
);

  localparam int MAX_POINTS = 512;
  localparam int SUBSTEPS = 4;
  localparam real DT = STEP_NS * 1e-9 / SUBSTEPS;

  // SEQUENCE CONSTANTS
  localparam real READY_DELAY = 5e-6;  // s from en to ready: bias start-up plus the ready timer
  localparam real UVLO_RISE = 2.2;
  localparam real UVLO_FALL = 2.0;
  localparam real VOUT_GOOD = 1.0;
  localparam real SINK_CURRENT = 100e-6;
  localparam real TRACK_R = 0.7e3;  // Ohm, tracking switch on, 0.26 to 1.2 kOhm over the gate's range at tt
  localparam real TRACK_DELAY = 2.8e-6;  // s from ready to the switch's earliest release
  localparam real FOLLOW_VT = 0.83;  // V, lag follower's threshold with its source near 1.5 V at tt
  localparam real FOLLOW_K = 250e-6;  // A/V^2, lag follower above its threshold at tt
  localparam real PI = 3.14159265358979;

  // PARAMETERS
  // Each table is a list of (x, y) points with rising, evenly spaced x.
  localparam int PASS = 0;  // drain current of the pass device against VSG, vout at 1.2 V
  localparam int CAP_GATE = 1;  // gate to VIN against VSG
  localparam int CAP_MILLER = 2;  // gate to vout against VSG, Cc included
  localparam int OTA_LOW = 3;  // main-path output current against fb - ref, output at ota_out_low
  localparam int OTA_HIGH = 4;  // the same at ota_out_high
  localparam int MYN = 5;  // drain current of MyN against its VGS
  localparam int MYP = 6;  // drain current of MyP against its VSG
  localparam int TABLES = 7;

  int  points[TABLES];
  real table_x[TABLES][MAX_POINTS];
  real table_y[TABLES][MAX_POINTS];
  real values[MAX_POINTS];

  // amplifier main path: output current against fb - ref at two output voltages
  real ota_out_low, ota_out_high;  // V at the output for the two sweeps
  real ota_pole;  // Hz, main path
  real ota_cout;  // F at the output node

  // Ft&Fc path: C1 into the source of MyN over Rn, C2 into the source of MyP over Rp
  real c1, rn, c2, rp;
  real nr_rest, ps_drop_rest;  // V at nr, and VIN - ps, at rest
  real myn_vgs_rest, myp_vsg_rest;

  // gate lag-lead: rz from the gate to cz, which returns to VIN; Cc in series with rc
  real lag_r, lag_c, miller_c, miller_r;
  real miller_table_share;  // Cc as the 1 MHz gate-to-vout table holds it

  // divider: feedback factor of each code, fixed tap, lead across the upper run
  real beta_code[32];
  real fix_ratio, fix_tau, beta_fast, lead_tau, divider_r;

  // STATE
  real gate;  // V
  real lag;  // V at the node between rz and cz
  real cc_volts;  // gate - miller, across Cc
  real c1_volts;  // vout - nr
  real c2_volts;  // vout - ps
  real main_current;  // A into the gate node from the main path
  real vout_slow;  // vout behind the lead's time constant
  real board_volts;  // V on the board capacitor
  real fb, nr, ps, fix;

  logic ready, vout_good, rst_n, busy, load, cmp, cmp_clk, strobe, done;
  logic [4:0] code, controller_code;
  real en_rise_time;
  real ready_time;  // s at which ready last rose

  // TABLES
  // Every table has evenly spaced x, so a lookup is one index. Device tables
  // are kept as the logarithm of the current, so the weak-inversion end keeps
  // its slope.
  function automatic real interpolate(input int t, input real x);
    real position, share;
    int k;
    position = (x - table_x[t][0]) / (table_x[t][1] - table_x[t][0]);
    if (position <= 0.0) return table_y[t][0];
    if (position >= points[t] - 1) return table_y[t][points[t]-1];
    k = $rtoi(position);
    share = position - k;
    return table_y[t][k] + share * (table_y[t][k+1] - table_y[t][k]);
  endfunction

  function automatic real device_current(input int t, input real v);
    return $exp(interpolate(t, v));
  endfunction

  task automatic check_table(input int t);
    real spacing;
    if (points[t] < 2) $fatal(1, "ambro_model: table %0d has %0d points", t, points[t]);
    spacing = table_x[t][1] - table_x[t][0];
    if (spacing <= 0.0) $fatal(1, "ambro_model: table %0d does not rise", t);
    for (int k = 1; k < points[t]; k++)
      if ($abs(table_x[t][k] - table_x[t][0] - k * spacing) > 1e-3 * spacing)
        $fatal(1, "ambro_model: table %0d is not evenly spaced at point %0d", t, k);
  endtask

  task automatic take_logarithm(input int t);
    for (int k = 0; k < points[t]; k++)
      table_y[t][k] = $ln((table_y[t][k] > 1e-15) ? table_y[t][k] : 1e-15);
  endtask

  // Long-channel current with a smooth weak-inversion end, for the typical values.
  function automatic real ekv(input real v, input real threshold, input real specific,
                              input real slope);
    real x;
    x = (v - threshold) / (2.0 * slope);
    if (x > 30.0) return specific * x * x;
    return specific * $ln(1.0 + $exp(x)) ** 2;
  endfunction

  // TYPICAL VALUES
  // From the plan's sizing and the schematic at tt.
  task automatic typical_values();
    points[PASS] = 200;
    for (int k = 0; k < 200; k++) begin
      table_x[PASS][k] = 3.6 * k / 199.0;
      table_y[PASS][k] = ekv(table_x[PASS][k], 0.6, 88e-6, 0.036);
    end

    points[CAP_GATE] = 2;
    points[CAP_MILLER] = 2;
    table_x[CAP_GATE][0] = 0.0;
    table_x[CAP_GATE][1] = 3.6;
    table_y[CAP_GATE][0] = 2.0e-12;
    table_y[CAP_GATE][1] = 3.0e-12;
    table_x[CAP_MILLER][0] = 0.0;
    table_x[CAP_MILLER][1] = 3.6;
    table_y[CAP_MILLER][0] = 4.3e-12;
    table_y[CAP_MILLER][1] = 4.3e-12;

    points[OTA_LOW] = 401;
    points[OTA_HIGH] = 401;
    for (int k = 0; k < 401; k++) begin
      table_x[OTA_LOW][k] = -0.6 + 1.2 * k / 400.0;
      table_y[OTA_LOW][k] = 57e-6 * $tanh(table_x[OTA_LOW][k] / 0.33);
      table_x[OTA_HIGH][k] = table_x[OTA_LOW][k];
      table_y[OTA_HIGH][k] = table_y[OTA_LOW][k];
    end
    ota_out_low = 1.7;
    ota_out_high = 2.8;
    ota_pole = 11e6;
    ota_cout = 0.3e-12;

    c1 = 40e-12;
    c2 = 40e-12;
    rn = 4.6e3;
    rp = 2.0e3;
    nr_rest = 9e-6 * rn;
    ps_drop_rest = 9e-6 * rp;
    points[MYN] = 200;
    points[MYP] = 200;
    for (int k = 0; k < 200; k++) begin
      table_x[MYN][k] = 1.5 * k / 199.0;
      table_y[MYN][k] = ekv(table_x[MYN][k], 0.7, 5e-6, 0.036);
      table_x[MYP][k] = table_x[MYN][k];
      table_y[MYP][k] = ekv(table_x[MYP][k], 0.7, 3e-6, 0.036);
    end
    myn_vgs_rest = 0.7 + 2.0 * 0.036 * $ln($exp($sqrt(9e-6 / 5e-6)) - 1.0);
    myp_vsg_rest = 0.7 + 2.0 * 0.036 * $ln($exp($sqrt(9e-6 / 3e-6)) - 1.0);

    lag_r = 400e3;
    lag_c = 70e-12;
    miller_c = 4e-12;
    miller_r = 3e3;

    for (int c = 0; c < 32; c++) beta_code[c] = 0.5 / (1.0 + 0.004 * (c - 16));
    fix_ratio = 0.4990;
    fix_tau = 300e-9;
    // fitted to fb against vout on the start-up ramp at tt
    beta_fast = 0.667;
    lead_tau = 2.3e-6;
    divider_r = 600e3;
  endtask

  // PARAMETER FILE
  // One line a parameter: its name, the count of values, then the values.
  task automatic set_table(input int t, input bit is_x, input int count);
    if (is_x) points[t] = count;
    else if (count != points[t]) $fatal(1, "ambro_model: table %0d has %0d x and %0d y values", t, points[t], count);
    for (int k = 0; k < count; k++)
      if (is_x) table_x[t][k] = values[k];
      else table_y[t][k] = values[k];
  endtask

  task automatic read_parameters(input string path);
    int fd, count, seen;
    string name;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ambro_model: cannot open %s", path);
    seen = 0;
    while ($fscanf(fd, "%s %d", name, count) == 2) begin
      if (count < 1 || count > MAX_POINTS) $fatal(1, "ambro_model: %s has %0d values", name, count);
      for (int k = 0; k < count; k++)
        if ($fscanf(fd, "%f", values[k]) != 1) $fatal(1, "ambro_model: %s has too few values", name);
      seen++;
      if (name == "pass_vsg") set_table(PASS, 1, count);
      else if (name == "pass_id") set_table(PASS, 0, count);
      else if (name == "cap_vsg") begin set_table(CAP_GATE, 1, count); set_table(CAP_MILLER, 1, count); end
      else if (name == "cap_gate") set_table(CAP_GATE, 0, count);
      else if (name == "cap_miller") set_table(CAP_MILLER, 0, count);
      else if (name == "ota_error") begin set_table(OTA_LOW, 1, count); set_table(OTA_HIGH, 1, count); end
      else if (name == "ota_current_low") set_table(OTA_LOW, 0, count);
      else if (name == "ota_current_high") set_table(OTA_HIGH, 0, count);
      else if (name == "ota_out_low") ota_out_low = values[0];
      else if (name == "ota_out_high") ota_out_high = values[0];
      else if (name == "ota_pole") ota_pole = values[0];
      else if (name == "ota_cout") ota_cout = values[0];
      else if (name == "c1") c1 = values[0];
      else if (name == "c2") c2 = values[0];
      else if (name == "rn") rn = values[0];
      else if (name == "rp") rp = values[0];
      else if (name == "nr_rest") nr_rest = values[0];
      else if (name == "ps_drop_rest") ps_drop_rest = values[0];
      else if (name == "myn_vgs") set_table(MYN, 1, count);
      else if (name == "myn_id") set_table(MYN, 0, count);
      else if (name == "myn_vgs_rest") myn_vgs_rest = values[0];
      else if (name == "myp_vsg") set_table(MYP, 1, count);
      else if (name == "myp_id") set_table(MYP, 0, count);
      else if (name == "myp_vsg_rest") myp_vsg_rest = values[0];
      else if (name == "lag_r") lag_r = values[0];
      else if (name == "lag_c") lag_c = values[0];
      else if (name == "miller_c") miller_c = values[0];
      else if (name == "miller_r") miller_r = values[0];
      else if (name == "beta_code") begin
        if (count != 32) $fatal(1, "ambro_model: beta_code needs 32 values");
        for (int c = 0; c < 32; c++) beta_code[c] = values[c];
      end
      else if (name == "fix_ratio") fix_ratio = values[0];
      else if (name == "fix_tau") fix_tau = values[0];
      else if (name == "beta_fast") beta_fast = values[0];
      else if (name == "lead_tau") lead_tau = values[0];
      else if (name == "divider_r") divider_r = values[0];
      else $fatal(1, "ambro_model: unknown parameter %s", name);
    end
    if (!$feof(fd)) $fatal(1, "ambro_model: unreadable line after %0d parameters in %s", seen, path);
    $fclose(fd);
    if (seen != 34) $fatal(1, "ambro_model: %s holds %0d of the 34 parameters", path, seen);
  endtask

  // Icarus cannot hand a string-typed parameter on to an instance, so the
  // file name is an untyped parameter and becomes a string here.
  string parameter_file;

  initial begin
    typical_values();
    parameter_file = PARAMETERS;
    if (parameter_file != "") read_parameters(parameter_file);
    for (int t = 0; t < TABLES; t++) check_table(t);
    take_logarithm(PASS);
    take_logarithm(MYN);
    take_logarithm(MYP);
    // rc lowers Cc's share of the 1 MHz table by 1 / (1 + (w rc Cc)^2).
    miller_table_share = miller_c / (1.0 + (2.0 * PI * 1e6 * miller_r * miller_c) ** 2);
    vout = 0.0;
    fix = 0.0;
    board_volts = 0.0;
    gate = 0.0;
    lag = 0.0;
    cc_volts = 0.0;
    ready = 1'b0;
    vout_good = 1'b0;
    cmp = 1'b0;
    c1_volts = 0.0;
    c2_volts = 0.0;
    main_current = 0.0;
    vout_slow = 0.0;
    en_rise_time = 0.0;
    ready_time = 0.0;
  end

  // ENABLE, READY AND RESET
  always @(posedge en) en_rise_time = $realtime * 1e-9;
  always @(posedge ready) ready_time = $realtime * 1e-9;

  always #1 begin
    if (!en || vin < UVLO_FALL) ready = 1'b0;
    else if (!ready && vin > UVLO_RISE && $realtime * 1e-9 - en_rise_time >= READY_DELAY) ready = 1'b1;
    if (!ready) vout_good = 1'b0;
    else if (!vout_good && vout > VOUT_GOOD) vout_good = 1'b1;
  end

  assign rst_n = ready & vout_good;

  // CONTROLLER
  trim_ctrl controller (
      .clk(clk),
      .rst_n(rst_n),
      .slow_trim(slow_trim),
      .cmp(cmp),
      .code(controller_code),
      .busy(busy),
      .cmp_clk(cmp_clk),
      .done(done)
  );

  assign trim_done = done;
  assign trim_code = controller_code;

  // LEVEL SHIFTERS AND CODE LATCHES
  assign load = busy & ready;
  assign strobe = cmp_clk & ready;

  always @* begin
    if (!ready) code = 5'd16;
    else if (load) code = controller_code;
  end

  // COMPARATOR
  // It sees the fixed tap through the tap's own pole, which the 2 pF filter
  // sets, so a clock-edge step of vout reaches it smoothed.
  always @(posedge strobe) cmp <= (fix + FIX_OFFSET < vref);

  always @(negedge ready) cmp <= 1'b0;

  // CLOCK-EDGE CHARGE
  always @(clk) begin
    if (rst_n) begin
      board_volts = board_volts - CLOCK_CHARGE / (C_CHIP + C_BOARD);
      vout = vout - CLOCK_CHARGE / (C_CHIP + C_BOARD);
    end
  end

  // ANALOG LOOP
  // Explicit steps of DT for every node; the gate and vout share Cc and the
  // pass device's gate-drain capacitance, so they are solved together.
  real error, target, drive_low, drive_high, blend;
  real vsg, pass_current, load_current, c1_current, c2_current, myn_extra, myp_extra;
  real gate_current, vout_current, c_gate, c_miller, c_out, det, dvout, dgate, beta, lag_current, cc_current;
  real follow_overdrive, follow_current;
  real fix_target;
  real board_share;
  logic tracking;

  always #(STEP_NS) begin
    for (int step = 0; step < SUBSTEPS; step++) begin
      beta = beta_code[code];

      // divider with its lead
      // The lead acts on changes of vout. A code change moves fb at once, since
      // every tap already sits at its level.
      if (lead_tau > 0.0) vout_slow = vout_slow + DT / lead_tau * (vout - vout_slow);
      else vout_slow = vout;
      fb = beta * vout_slow + beta_fast * (vout - vout_slow);

      // The fixed tap hangs on the same ladder under the lead capacitor as the taps of fb.
      fix_target = fix_ratio * (vout_slow + beta_fast / beta_code[16] * (vout - vout_slow));
      fix = fix + DT / fix_tau * (fix_target - fix);

      // amplifier main path, interpolated between the two output voltages
      error = fb - vref;
      drive_low = interpolate(OTA_LOW, error);
      drive_high = interpolate(OTA_HIGH, error);
      blend = (gate - ota_out_low) / (ota_out_high - ota_out_low);
      blend = (blend < 0.0) ? 0.0 : (blend > 1.0) ? 1.0 : blend;
      target = drive_low + blend * (drive_high - drive_low);
      if (!en) target = 0.0;
      main_current = main_current + DT * 2.0 * PI * ota_pole * (target - main_current);

      // Ft&Fc path
      nr = vout - c1_volts;
      ps = vout - c2_volts;
      myn_extra = device_current(MYN, myn_vgs_rest - (nr - nr_rest)) - device_current(MYN, myn_vgs_rest);
      myp_extra = device_current(MYP, myp_vsg_rest + (ps - (vin - ps_drop_rest)))
                - device_current(MYP, myp_vsg_rest);
      c1_current = (nr - nr_rest) / rn - myn_extra;
      c2_current = myp_extra + (ps - (vin - ps_drop_rest)) / rp;
      c1_volts = c1_volts + DT * c1_current / c1;
      c2_volts = c2_volts + DT * c2_current / c2;

      // pass device
      vsg = vin - gate;
      // The table is taken with vout at 1.2 V; near VIN the device leaves saturation.
      pass_current = device_current(PASS, vsg) * $tanh((vin - vout) / 0.2);
      c_gate = interpolate(CAP_GATE, vsg) + ota_cout;
      // Cc leaves the joint solution and carries its own current through rc.
      c_miller = interpolate(CAP_MILLER, vsg) - miller_table_share;
      if (c_miller < 0.0) c_miller = 0.0;
      cc_current = (gate - vout - cc_volts) / miller_r;

      // The tracking switch bypasses rz until vout is good, and for at least
      // TRACK_DELAY after ready. The follower lifts cz from VIN behind a rising gate.
      tracking = !vout_good || $realtime * 1e-9 - ready_time < TRACK_DELAY;
      lag_current = (gate - lag) / (tracking ? TRACK_R : lag_r);
      follow_overdrive = gate - lag - FOLLOW_VT;
      follow_current = (follow_overdrive > 0.0) ? FOLLOW_K * follow_overdrive * follow_overdrive : 0.0;

      // output node
      load_current = iload + vout / divider_r + (load ? SINK_CURRENT : 0.0);
      vout_current = pass_current - load_current - c1_current - c2_current + cc_current;
      gate_current = main_current + myp_extra - myn_extra - lag_current - cc_current;
      c_out = C_CHIP + C_BOARD;
      det = (c_out + c_miller) * (c_gate + c_miller) - c_miller * c_miller;
      dvout = DT * ((c_gate + c_miller) * vout_current + c_miller * gate_current) / det;
      dgate = DT * (c_miller * vout_current + (c_out + c_miller) * gate_current) / det;

      // The board resistance is far faster than the step, so the board capacitor
      // takes its share of the charge and vout sits above it by the resistive drop.
      board_share = (C_BOARD > 0.0) ? C_BOARD / c_out : 0.0;
      board_volts = board_volts + dvout;
      vout = board_volts + R_BOARD * board_share * c_out * dvout / DT;
      gate = gate + dgate;
      lag = lag + DT * (lag_current + follow_current) / lag_c;
      cc_volts = cc_volts + DT * cc_current / miller_c;

      // The hold device pulls the gate to VIN until ready, and the amplifier's
      // output swings between the rails.
      if (!ready || gate > vin) gate = vin;
      if (gate < 0.0) gate = 0.0;
      if (vout < 0.0 || vout > vin) begin
        vout = (vout < 0.0) ? 0.0 : vin;
        board_volts = vout;
      end
    end
  end

endmodule
