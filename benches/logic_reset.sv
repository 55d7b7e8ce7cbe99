`timescale 1ns / 1ps

module logic_reset;

  logic clk_ref;
  logic rst_n;
  logic start;
  logic clk_div;
  logic [4:0] code;
  logic done;
  logic error;

  kostep_cal dut (
      .clk_ref(clk_ref),
      .rst_n(rst_n),
      .start(start),
      .clk_div(clk_div),
      .code(code),
      .done(done),
      .error(error)
  );

  logic [6:0] unknown;
  int samples;

  task automatic sample();
    logic [6:0] outputs;
    outputs = {code, done, error};
    for (int index = 0; index < 7; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
    samples++;
  endtask

  bit clocks_running = 0;

  initial begin
    clk_ref = 1'b0;
    wait (clocks_running);
    forever #5 clk_ref = ~clk_ref;
  end

  initial begin
    clk_div = 1'b0;
    wait (clocks_running);
    forever #2.1 clk_div = ~clk_div;
  end

  // inputs start unknown, as at power-up
  initial begin
    unknown = '0;
    samples = 0;
    rst_n = 1'bx;
    start = 1'bx;

    // reset alone, with both clocks stopped
    #10;
    rst_n = 1'b0;
    #1;
    sample();

    // reset held while the clocks run
    start = 1'b0;
    clocks_running = 1;
    repeat (10) begin
      #7;
      sample();
    end

    // released, with start low
    rst_n = 1'b1;
    repeat (50) begin
      @(negedge clk_ref);
      sample();
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
