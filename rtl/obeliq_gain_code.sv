`timescale 1ns/1ps

module obeliq_gain_code (
  input  logic             clock,
  input  logic             reset_n,
  input  logic             start,
  input  logic [4:0][11:0] kcounts,
  input  logic [9:0]       tp_count,
  input  logic [4:0][23:0] targets,
  output logic             busy,
  output logic [14:0]      codes
);

  // 15 * 4095 * 1023 still fits the level, so no comparison can wrap
  localparam int PRODUCT_BITS = 22;
  localparam int LEVEL_BITS = 26;

  localparam logic MULTIPLY = 1'b0;
  localparam logic COMPARE = 1'b1;

  logic                    phase;
  logic [3:0]              bit_index;
  logic [2:0]              divide_index;
  logic [2:0]              code_index;
  logic [2:0]              passed;
  logic [PRODUCT_BITS-1:0] product;
  logic [LEVEL_BITS-1:0]   level;

  logic [11:0]             kcount;
  logic [23:0]             target;
  logic [PRODUCT_BITS-1:0] product_next;
  logic [LEVEL_BITS-1:0]   level_next;
  logic [LEVEL_BITS-1:0]   limit;
  logic                    pass;
  logic [2:0]              passed_next;

  // operands of the divide in hand
  assign kcount = divide_index == 3'd4 ? kcounts[4] : divide_index == 3'd3 ? kcounts[3]
                  : divide_index == 3'd2 ? kcounts[2] : divide_index == 3'd1 ? kcounts[1] : kcounts[0];
  assign target = divide_index == 3'd4 ? targets[4] : divide_index == 3'd3 ? targets[3]
                  : divide_index == 3'd2 ? targets[2] : divide_index == 3'd1 ? targets[1] : targets[0];

  // kcount * tp_count, one bit of tp_count a cycle from the top
  assign product_next = {product[PRODUCT_BITS-2:0], 1'b0}
                        + (tp_count[bit_index] ? PRODUCT_BITS'(kcount) : '0);

  // level steps through (2c + 3) * product for c = 0 to 6
  assign level_next = (code_index == '0 ? LEVEL_BITS'(product) : level) + LEVEL_BITS'({product, 1'b0});
  assign limit = LEVEL_BITS'({target, 1'b0});
  assign pass = level_next <= limit;
  assign passed_next = (code_index == '0 ? 3'd0 : passed) + {2'b0, pass};

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      busy <= 1'b0;
      phase <= MULTIPLY;
      bit_index <= '0;
      divide_index <= '0;
      code_index <= '0;
      passed <= '0;
      product <= '0;
      level <= '0;
      codes <= '0;
    end else begin
      if (start) begin
        busy <= 1'b1;
        phase <= MULTIPLY;
        bit_index <= 4'd9;
        divide_index <= '0;
        product <= '0;
      end else if (busy) begin
        case (phase)
          MULTIPLY: begin
            product <= product_next;
            if (bit_index == '0) begin
              phase <= COMPARE;
              code_index <= '0;
            end
            bit_index <= bit_index - 1'b1;
          end
          default: begin
            level <= level_next;
            passed <= passed_next;
            if (code_index == 3'd6) begin
              codes[3*divide_index +: 3] <= passed_next;
              if (divide_index == 3'd4) busy <= 1'b0;
              divide_index <= divide_index + 1'b1;
              phase <= MULTIPLY;
              bit_index <= 4'd9;
              product <= '0;
            end else begin
              code_index <= code_index + 1'b1;
            end
          end
        endcase
      end
    end

endmodule
