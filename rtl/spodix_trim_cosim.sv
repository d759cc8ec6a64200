// Spodix trim wrapper for d_cosim

// Use 10 ns ticks. The Icarus shim reports an error whenever ngspice backs up
// by more than one tick after a rejected step, and ngspice backs up by about
// 1 ns at clock edges. Outputs then move a few to 20 ns after the clk edge
// that launched them, which can be longer than a non-overlap gap, so the
// sequencer launches run and ramp at the falling edge.
`timescale 10ns / 10ns

// Pack the ports into one vector each way, most significant bit first on
// the SPICE instance line.
module spodix_trim_cosim (
  input  wire [2:0]  d_in,
  output wire [22:0] d_out
);

  wire       run;
  wire [2:0] ramp;
  wire [5:0] code1;
  wire [5:0] code2;
  wire [5:0] code3;
  wire       done;

  spodix_trim trim (
    .clk   (d_in[2]),
    .rst_n (d_in[1]),
    .cmp   (d_in[0]),
    .run   (run),
    .ramp  (ramp),
    .code1 (code1),
    .code2 (code2),
    .code3 (code3),
    .done  (done)
  );

  // Send run and the code MSBs inverted, the other lines true
  // Every line reaches its kit inverter inverted, and d_cosim starts every
  // output at 0 before the RTL has run. The lines that reset to 1 are inverted
  // here, and the lines that reset to 0 by XSPICE inverters after d_cosim, so
  // the DC operating point is the reset state.
  assign d_out = {~run, ramp,
                  ~code1[5], code1[4:0],
                  ~code2[5], code2[4:0],
                  ~code3[5], code3[4:0],
                  done};

endmodule
