// Load step of the real-number model after its own trim, as the transistor load-step bench applies it.
`timescale 1ns / 1ps

module load_step_tb;

  parameter PARAMETERS = "";

  localparam real STEP_START = 60e3;  // ns, well after done
  localparam real LOW = 10e-6;
  localparam real HIGH = 20e-3;

  real vin, vout, iload;
  real vref = 0.6;
  logic en = 1'b0, clk = 1'b0, clock_on = 1'b1, slow_trim = 1'b0;
  logic trim_done;
  logic [4:0] trim_code;
  string waveform;
  int channel;

  ambro_model #(.PARAMETERS(PARAMETERS)) dut (
      .vin(vin), .vref(vref), .iload(iload), .vout(vout),
      .en(en), .clk(clk), .slow_trim(slow_trim),
      .trim_done(trim_done), .trim_code(trim_code)
  );

  // CLOCK
  // 2 MHz from 100 ns, stopped once the trim is done.
  initial begin
    #100;
    while (clock_on) #250 clk = ~clk;
  end

  always @(posedge trim_done) clock_on = 1'b0;

  // LOAD
  // 1 us edges from 10 uA to 20 mA at STEP_START and back 20 us later.
  always #1 begin
    if ($realtime < STEP_START) iload = LOW;
    else if ($realtime < STEP_START + 1e3) iload = LOW + (HIGH - LOW) * ($realtime - STEP_START) / 1e3;
    else if ($realtime < STEP_START + 20e3) iload = HIGH;
    else if ($realtime < STEP_START + 21e3) iload = HIGH - (HIGH - LOW) * ($realtime - STEP_START - 20e3) / 1e3;
    else iload = LOW;
  end

  initial begin
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "load_step_tb: +vin=VOLTS is missing");
    if (!$value$plusargs("waveform=%s", waveform)) $fatal(1, "load_step_tb: +waveform=PATH is missing");
    channel = $fopen(waveform, "w");
    if (channel == 0) $fatal(1, "load_step_tb: cannot write %s", waveform);
    iload = LOW;
    #1000 en = 1'b1;

    #(STEP_START - 10e3 - 1000);
    if (trim_done !== 1'b1) $fatal(1, "load_step_tb: the trim is not done 10 us before the step");
    $display("model_final_code = %0d", trim_code);

    #10e3;
    #(41e3);
    $fclose(channel);
    $finish;
  end

  // WAVEFORM
  always #5 if ($realtime >= STEP_START - 2e3) $fdisplay(channel, "%.9e %.9e", $realtime * 1e-9, vout);

endmodule
