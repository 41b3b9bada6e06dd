// Register addresses and CONTROL and STATUS bit positions of the lane's bus.
package rx_map_pkg;

  // addresses
  localparam logic [4:0] CONTROL = 5'h00;
  localparam logic [4:0] STATUS = 5'h01;
  localparam logic [4:0] TAP0 = 5'h02;
  localparam logic [4:0] DELAY = 5'h07;
  localparam logic [4:0] TRIM0 = 5'h08;
  localparam logic [4:0] H1 = 5'h0C;
  localparam logic [4:0] SCAN = 5'h0D;
  localparam logic [4:0] ERRORS = 5'h0E;
  localparam logic [4:0] WINDOW = 5'h0F;

  // CONTROL bits
  localparam int CAL_START = 0;
  localparam int COUNT_START = 1;
  localparam int FREEZE = 2;
  localparam int SHORT_CHANNEL = 3;

  // STATUS bits
  localparam int CAL_BUSY = 0;
  localparam int CAL_DONE = 1;
  localparam int CAL_FAIL = 2;
  localparam int CAL_TIMEOUT = 3;
  localparam int COUNT_DONE = 4;
  localparam int PRBS_LOCKED = 5;
  localparam int CLAMPED = 6;
  localparam int RECAL = 7;

endpackage
