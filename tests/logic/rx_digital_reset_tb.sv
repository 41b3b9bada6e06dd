// Reset test of rx_digital: no output may be unknown on any cycle after reset release.
`timescale 1ns / 1ps

module rx_digital_reset_tb;

  localparam real PERIOD = 4.0;
  localparam real DEMUX_DELAY = 0.6;
  localparam int RESET_CYCLES = 5;
  localparam int CHECK_CYCLES = 3200;

  logic        ck250 = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] demux = '0;
  logic [4:0]  address = '0;
  logic [15:0] write_data = '0;
  logic        write = 1'b0;
  logic        read = 1'b0;

  logic [15:0] read_data;
  logic [29:0] tap_dac;
  logic [35:0] thr_dac;
  logic [4:0]  delay_code;
  logic        en_long;
  logic [15:0] word;
  logic        word_valid;

  rx_digital dut (
      .ck250,
      .rst_n,
      .demux,
      .address,
      .write_data,
      .write,
      .read,
      .read_data,
      .tap_dac,
      .thr_dac,
      .delay_code,
      .en_long,
      .word,
      .word_valid
  );

  always #(PERIOD / 2) ck250 = !ck250;

  // PRBS7 on every slicer of a phase, eight line bits a cycle
  logic [6:0] prbs = 7'h7F;
  always @(posedge ck250) begin
    logic [15:0] next;
    for (int i = 0; i < 8; i++) begin
      for (int s = 0; s < 2; s++) begin
        if (i % 2 == 0) next[4 * (2 + s) + i / 2] = prbs[6];
        else next[4 * s + i / 2] = prbs[6];
      end
      prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
    end
    demux <= #(DEMUX_DELAY) next;
  end

  task automatic bus_write(input logic [4:0] where, input logic [15:0] data);
    @(posedge ck250);
    #1 address = where;
    write_data = data;
    write = 1'b1;
    @(posedge ck250);
    #1 write = 1'b0;
  endtask

  task automatic bus_read(input logic [4:0] where);
    @(posedge ck250);
    #1 address = where;
    read = 1'b1;
    @(posedge ck250);
    #1 read = 1'b0;
  endtask

  // unknown outputs, one count per output and cycle
  int unknown_outputs = 0;
  int checked = 0;
  initial begin
    #(PERIOD * RESET_CYCLES + PERIOD / 4) rst_n = 1'b1;
    repeat (CHECK_CYCLES) begin
      @(posedge ck250);
      #0.2;
      unknown_outputs += int'($isunknown(read_data)) + int'($isunknown(tap_dac))
          + int'($isunknown(thr_dac)) + int'($isunknown(delay_code)) + int'($isunknown(en_long))
          + int'($isunknown(word)) + int'($isunknown(word_valid));
      checked++;
    end
    $display("cycles_checked = %0d", checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // bus traffic after release
  initial begin
    wait (rst_n);
    bus_write(5'h02, 16'hFFF0);
    bus_write(5'h07, 16'd20);
    bus_write(5'h0C, 16'd30);
    bus_write(5'h0D, -16'sd12);
    bus_write(5'h0F, 16'd8);
    bus_read(5'h01);
    bus_read(5'h03);
    bus_write(5'h00, 16'h0001);
    repeat (40) bus_read(5'h01);
    bus_write(5'h00, 16'h0002);
    repeat (40) bus_read(5'h0E);
    bus_read(5'h1F);
  end

endmodule
