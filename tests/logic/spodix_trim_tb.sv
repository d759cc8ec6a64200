// Spodix trim sequencer testbench

`timescale 1ns / 1ps

module spodix_trim_tb;

  localparam real PERIOD = 26462.0;
  localparam int  LIMIT  = 100;
  localparam int  DONE   = 24;

  // Expect these {run, ramp} in phase 1 of period j, counted from the first
  // rising edge after release. The first two periods are the reset
  // synchroniser's, each OTA's decisions follow one settling period, and run
  // rises one period before done for the clock generator's flush.
  logic [3:0] expected [DONE + 1] = '{
    4'b1_000, 4'b1_000,
    4'b0_000, 4'b0_001, 4'b0_001, 4'b0_001, 4'b0_001, 4'b0_001, 4'b0_001,
    4'b0_000, 4'b0_010, 4'b0_010, 4'b0_010, 4'b0_010, 4'b0_010, 4'b0_010,
    4'b0_000, 4'b0_100, 4'b0_100, 4'b0_100, 4'b0_100, 4'b0_100, 4'b0_100,
    4'b1_000,
    4'b1_000
  };

  logic       clk   = 1'b0;
  logic       rst_n;
  logic       cmp   = 1'b0;
  logic       run;
  logic [2:0] ramp;
  logic [5:0] code1;
  logic [5:0] code2;
  logic [5:0] code3;
  logic       done;

  real offset [3];
  real t_done;
  int  errors = 0;

  spodix_trim dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    errors++;
    $display("FAIL at %.3f us: %s", $realtime / 1000.0, message);
  endtask

  // Decide on the ramping OTA at the end of phase 1
  // The OTA offsets are in DAC LSB, and a trial code below the one that cancels
  // the offset gives 1. While no OTA ramps the decision is x, so a decision
  // read in the wrong period spoils a code.
  function automatic logic decision(input logic [2:0] ramping);
    case (ramping)
      3'b001:  return offset[0] + real'(code1) < 32.0;
      3'b010:  return offset[1] + real'(code2) < 32.0;
      3'b100:  return offset[2] + real'(code3) < 32.0;
      default: return 1'bx;
    endcase
  endfunction

  always @(negedge clk)
    cmp <= decision(ramp);

  // Watch the switch controls in phase 1
  always @(run or ramp)
    if (clk === 1'b1 && rst_n === 1'b1)
      fail($sformatf("run or ramp moved while clk was high (%b %b)", run, ramp));

  always @(posedge done)
    t_done = $realtime;

  task automatic check_reset(input string when);
    if ({run, ramp, done} !== 5'b1_000_0 || {code1, code2, code3} !== {3{6'd32}})
      fail($sformatf("%s: run %b ramp %b done %b codes %0d %0d %0d, not the reset state",
                     when, run, ramp, done, code1, code2, code3));
  endtask

  // Run one search
  // The release is placed at an offset from a rising edge, and the search can
  // be cut short by a reset in phase 1 of a given period.
  task automatic trim(input real release_offset, input real offset1, input real offset2,
                      input real offset3, input int want1, input int want2, input int want3,
                      input int abort = LIMIT);
    real t_release;
    int  done_period = -1;

    offset = '{offset1, offset2, offset3};

    // Hold reset for three periods
    repeat (3) begin
      @(posedge clk);
      #(PERIOD / 4);
      check_reset("reset held");
    end

    // Release at the offset from a rising edge
    @(posedge clk);
    #(release_offset < 0.0 ? PERIOD + release_offset : release_offset);
    rst_n     = 1'b1;
    t_release = $realtime;

    // Compare every period with the sequence
    for (int j = 0; j < LIMIT; j++) begin
      @(posedge clk);
      #(PERIOD / 4);
      if ({run, ramp} !== expected[j < DONE ? j : DONE])
        fail($sformatf("period %0d: run %b ramp %b, expected %b", j, run, ramp,
                       expected[j < DONE ? j : DONE]));
      if (j <= 3 && {code1, code2, code3} !== {3{6'd32}})
        fail($sformatf("period %0d: codes %0d %0d %0d before the first decision", j, code1,
                       code2, code3));

      if (j == abort) begin
        rst_n = 1'b0;
        #1 check_reset($sformatf("reset asserted in period %0d", j));
        $display("release %.1f ns from a rising edge, reset again in period %0d", release_offset,
                 j);
        return;
      end

      // Read done at the falling edge, as the benches do
      @(negedge clk);
      if (done_period < 0 && done === 1'b1)
        done_period = j;
      else if (done_period >= 0 && done !== 1'b1)
        fail($sformatf("period %0d: done fell", j));
      else if (done_period < 0 && done !== 1'b0)
        fail($sformatf("period %0d: done is %b", j, done));
    end

    if (done_period != DONE)
      fail($sformatf("done read in period %0d, expected %0d", done_period, DONE));
    if (code1 !== 6'(want1) || code2 !== 6'(want2) || code3 !== 6'(want3))
      fail($sformatf("codes %0d %0d %0d, expected %0d %0d %0d", code1, code2, code3, want1,
                     want2, want3));
    $display("release %.1f ns from a rising edge: done %.2f periods later, codes %0d %0d %0d",
             release_offset, (t_done - t_release) / PERIOD, code1, code2, code3);

    // Assert reset in phase 1
    @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1 check_reset("reset asserted after done");
  endtask

  // Assert reset after time 0, where an initial value gives no edge
  initial begin
    #0.5 rst_n = 1'b0;
    #0.5 check_reset("reset from the start");

    trim(-PERIOD / 4.0, 31.6, -31.7, 9.4, 0, 63, 22);
    trim(-0.1, -31.7, 9.4, 31.6, 63, 22, 0);
    trim(0.1, 9.4, 31.6, -31.7, 22, 0, 63);
    trim(PERIOD / 4.0, 31.6, 9.4, -31.7, 0, 22, 63);
    trim(-PERIOD / 4.0, -31.7, 31.6, 9.4, 63, 0, 22, 12);
    trim(PERIOD / 2.0 + 0.1, -4.5, 12.2, -20.8, 36, 19, 52);

    if (errors == 0)
      $display("PASS");
    else
      $display("FAIL: %0d errors", errors);
    $finish;
  end

endmodule
