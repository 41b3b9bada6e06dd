// rx_digital with its pins, clock and bus tasks, included in the body of each testbench.

localparam real PERIOD = 4.0;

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

// bus
task automatic bus_write(input logic [4:0] where, input logic [15:0] data);
  @(posedge ck250);
  #1 address = where;
  write_data = data;
  write = 1'b1;
  @(posedge ck250);
  #1 write = 1'b0;
endtask

task automatic bus_read(input logic [4:0] where, output logic [15:0] data);
  @(posedge ck250);
  #1 address = where;
  read = 1'b1;
  @(posedge ck250);
  #1 read = 1'b0;
  data = read_data;
endtask
