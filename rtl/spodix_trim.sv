// Spodix offset trim sequencer

module spodix_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic       run,
  output logic [2:0] ramp,
  output logic [5:0] code1,
  output logic [5:0] code2,
  output logic [5:0] code3,
  output logic       done
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    DECIDE,
    FLUSH,
    FINISHED
  } step_t;

  localparam logic [5:0] MID_SCALE = 6'd32;

  logic [1:0] reset_sync;
  logic       search_rst_n;
  step_t      step;
  step_t      step_next;
  logic [1:0] ota;
  logic [1:0] ota_next;
  logic [2:0] bit_index;

  // Resolve the trial bit and set the next one
  function automatic logic [5:0] decide(input logic [5:0] code, input logic [2:0] index,
                                        input logic keep);
    logic [5:0] result;
    result = code;
    result[index] = keep;
    if (index != 3'd0)
      result[index - 3'd1] = 1'b1;
    return result;
  endfunction

  function automatic logic [2:0] one_hot(input logic [1:0] index);
    return 3'b001 << index;
  endfunction

  // Synchronise the reset release
  // Every search flop and the phase-2 register leave reset together on one
  // rising edge, so a release close to that edge cannot start the search with
  // run still high.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign search_rst_n = reset_sync[1];

  // Find the next step, which does not depend on cmp
  always_comb begin
    step_next = step;
    ota_next  = ota;
    case (step)
      IDLE: begin
        step_next = SETTLE;
        ota_next  = 2'd0;
      end

      SETTLE:
        step_next = DECIDE;

      DECIDE:
        if (bit_index == 3'd0) begin
          if (ota != 2'd2) begin
            step_next = SETTLE;
            ota_next  = ota + 2'd1;
          end else begin
            step_next = FLUSH;
          end
        end

      FLUSH:
        step_next = FINISHED;

      default: ;
    endcase
  end

  // Step through the search and register the codes
  always_ff @(posedge clk or negedge search_rst_n) begin
    if (!search_rst_n) begin
      step      <= IDLE;
      ota       <= 2'd0;
      bit_index <= 3'd5;
      code1     <= MID_SCALE;
      code2     <= MID_SCALE;
      code3     <= MID_SCALE;
      done      <= 1'b0;
    end else begin
      step <= step_next;
      ota  <= ota_next;

      if (step == SETTLE)
        bit_index <= 3'd5;
      else if (step == DECIDE && bit_index != 3'd0)
        bit_index <= bit_index - 3'd1;

      if (step == DECIDE) begin
        case (ota)
          2'd0:    code1 <= decide(code1, bit_index, cmp);
          2'd1:    code2 <= decide(code2, bit_index, cmp);
          default: code3 <= decide(code3, bit_index, cmp);
        endcase
      end

      if (step_next == FINISHED)
        done <= 1'b1;
    end
  end

  // Launch the switch controls in phase 2
  // They drive the reset, short, trim-feedback and comparator input switches,
  // so they must not move in phase 1. Each is decoded from the step that the
  // next rising edge enters, which gives phase 1 the same controls as a launch
  // at that rising edge. run rises for the flush step, because the clock
  // generator holds every OTA in reset for one period after run rises, from
  // this step or from a reset, and done follows when the filter runs.
  always_ff @(negedge clk or negedge search_rst_n) begin
    if (!search_rst_n) begin
      run  <= 1'b1;
      ramp <= 3'b000;
    end else begin
      run  <= step_next == FLUSH || step_next == FINISHED;
      ramp <= step_next == DECIDE ? one_hot(ota_next) : 3'b000;
    end
  end

endmodule
