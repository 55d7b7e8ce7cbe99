`timescale 1ns / 1fs

module model_probe;

  logic en = 1'b0;
  logic [4:0] code;
  real vdd33;
  real i_fine;
  logic out;
  logic clk_div;
  int code_value;
  realtime first_edge = -1;
  realtime last_edge;
  int edges = 0;
  int low_while_off = 1;

  kostep_model model (
      .en(en),
      .code(code),
      .vdd33(vdd33),
      .i_fine(i_fine),
      .out(out),
      .clk_div(clk_div)
  );

  always @(posedge clk_div) begin
    if (first_edge < 0) first_edge = $realtime;
    last_edge = $realtime;
    edges++;
  end

  initial begin
    if (!$value$plusargs("code=%d", code_value)) $fatal(1, "no +code");
    if (!$value$plusargs("vdd33=%f", vdd33)) $fatal(1, "no +vdd33");
    if (!$value$plusargs("i_fine=%f", i_fine)) $fatal(1, "no +i_fine");
    code = code_value[4:0];

    repeat (100) begin
      #1;
      if (out !== 1'b0 || clk_div !== 1'b0) low_while_off = 0;
    end
    en = 1'b1;
    #2000;
    en = 1'b0;
    #0.001;
    if (out !== 1'b0 || clk_div !== 1'b0) low_while_off = 0;

    $display("start_ns = %0.4f", first_edge - 100);
    $display("f_div_hz = %0.6e", (edges - 1) / ((last_edge - first_edge) * 1e-9));
    $display("low_while_off = %0d", low_while_off);
    $finish;
  end

endmodule
