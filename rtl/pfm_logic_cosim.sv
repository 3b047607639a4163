// PFM logic for ngspice co-simulation

// A 10 ps precision lets the Icarus shim absorb the few picoseconds by which ngspice
// steps back after a rejected time step, which it otherwise reports as an error.
`timescale 10ps / 10ps

// The clock has its own port because the Icarus shim of d_cosim passes at
// most 32 bits a port. Listed first, it stands where din[32] would, so the
// bridge nodes read {clk, rst_n, early, sn[14:0], sp[14:0]} as one vector.
module pfm_logic_cosim (
  input  logic        clk,
  input  logic [31:0] din,
  output logic [13:0] dout_v
);

  logic [6:0]        code;
  logic              cal_en;
  logic signed [4:0] dout;
  logic              dvalid;

  pfm_logic logic_core (
    .clk    (clk),
    .rst_n  (din[31]),
    .early  (din[30]),
    .sn     (din[29:15]),
    .sp     (din[14:0]),
    .code   (code),
    .cal_en (cal_en),
    .dout   (dout),
    .dvalid (dvalid)
  );

  assign dout_v = {cal_en, code, dvalid, dout};

endmodule
