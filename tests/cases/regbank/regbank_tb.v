// Written by no tool. Register bank testbench: writes every word, reads it back, clears, and checks that a word
// without its enable keeps its data.
`timescale 1ns / 1ps
module regbank_tb;
  reg clk = 0;
  reg clr = 0;
  reg [31:0] we = 0;
  reg [7:0] wdata = 0;
  reg [4:0] raddr = 0;
  wire [7:0] rdata;
  integer word, errors = 0;

  widedrive_regbank dut (.clk(clk), .clr(clr), .we(we), .wdata(wdata), .raddr(raddr), .rdata(rdata));

  always #5 clk = ~clk;

  task write(input integer index, input [7:0] value);
    begin
      @(negedge clk);
      we = 32'b1 << index;
      wdata = value;
      @(negedge clk);
      we = 0;
    end
  endtask

  task expect_word(input integer index, input [7:0] value);
    begin
      raddr = index;
      #2;
      if (rdata !== value) begin
        $display("word %0d reads %h, expected %h", index, rdata, value);
        errors = errors + 1;
      end
    end
  endtask

  initial begin
    @(negedge clk);
    clr = 1;
    @(negedge clk);
    clr = 0;
    for (word = 0; word < 32; word = word + 1)
      expect_word(word, 8'h00);
    for (word = 0; word < 32; word = word + 1)
      write(word, 8'h5a ^ word * 7);
    for (word = 0; word < 32; word = word + 1)
      expect_word(word, 8'h5a ^ word * 7);

    // a write without enables changes nothing
    @(negedge clk);
    wdata = 8'hff;
    @(negedge clk);
    expect_word(3, 8'h5a ^ 3 * 7);

    // the clear wins over a write enable
    @(negedge clk);
    clr = 1;
    we = 32'hffffffff;
    @(negedge clk);
    clr = 0;
    we = 0;
    for (word = 0; word < 32; word = word + 1)
      expect_word(word, 8'h00);

    if (errors == 0)
      $display("regbank: PASS");
    else
      $display("regbank: FAIL, %0d errors", errors);
    $finish;
  end
endmodule
