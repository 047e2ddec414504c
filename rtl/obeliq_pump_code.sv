`timescale 1ns/1ps

module obeliq_pump_code (
  input  logic             clock,
  input  logic             reset_n,
  input  logic             start,
  input  logic [4:0][11:0] kcounts,
  input  logic [4:0][15:0] targets,
  output logic             busy,
  output logic [19:0]      codes
);

  // 31 * 4095 and twice the largest target both fit, so no comparison can wrap
  localparam int LEVEL_BITS = 18;

  logic [2:0]            divide_index;
  logic [3:0]            code_index;
  logic [3:0]            passed;
  logic [LEVEL_BITS-1:0] level;

  logic [11:0]           kcount;
  logic [15:0]           target;
  logic [LEVEL_BITS-1:0] level_next;
  logic [3:0]            passed_next;

  // operands of the divide in hand
  assign kcount = divide_index == 3'd4 ? kcounts[4] : divide_index == 3'd3 ? kcounts[3]
                  : divide_index == 3'd2 ? kcounts[2] : divide_index == 3'd1 ? kcounts[1] : kcounts[0];
  assign target = divide_index == 3'd4 ? targets[4] : divide_index == 3'd3 ? targets[3]
                  : divide_index == 3'd2 ? targets[2] : divide_index == 3'd1 ? targets[1] : targets[0];

  // level steps through (2c + 3) * kcount for c = 0 to 14
  assign level_next = (code_index == '0 ? LEVEL_BITS'(kcount) : level) + LEVEL_BITS'({kcount, 1'b0});
  assign passed_next = (code_index == '0 ? 4'd0 : passed) + {3'b0, level_next <= LEVEL_BITS'({target, 1'b0})};

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      busy <= 1'b0;
      divide_index <= '0;
      code_index <= '0;
      passed <= '0;
      level <= '0;
      codes <= '0;
    end else if (start) begin
      busy <= 1'b1;
      divide_index <= '0;
      code_index <= '0;
    end else if (busy) begin
      level <= level_next;
      passed <= passed_next;
      if (code_index == 4'd14) begin
        codes[4*divide_index +: 4] <= passed_next;
        if (divide_index == 3'd4) busy <= 1'b0;
        divide_index <= divide_index + 1'b1;
        code_index <= '0;
      end else begin
        code_index <= code_index + 1'b1;
      end
    end

endmodule
