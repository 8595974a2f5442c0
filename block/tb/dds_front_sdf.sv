`timescale 1ns/1ps

// SDF annotation of the routed front end, with a few instances' edges timed against the SDF.
module dds_front_sdf;

  // pins and SDF values of the timed instances, written by block/gls/run.py
  `include "timed_arcs.svh"

  localparam real TOLERANCE = 0.001 + 1e-9;   // ns
  localparam int ARCS = 6;
  localparam int SHOWN = 5;                   // mismatches printed for each arc

  string sdf;
  string arc_name[ARCS];
  int    checked[ARCS];
  int    off[ARCS];

  initial begin
    arc_name[0] = {`FLOP_NAME, " CLK to Q"};
    arc_name[1] = {`ADDER_NAME, " CI to CO"};
    arc_name[2] = {`GATE_NAME, " A to Y"};
    arc_name[3] = {`GATE_NAME, " B to Y"};
    arc_name[4] = {`CLOCK_NET_NAME, " net"};
    arc_name[5] = {`LONG_NET_NAME, " net"};
    if (!$value$plusargs("sdf=%s", sdf)) begin
      $display("TIMED FAIL no +sdf= file given");
      $finish;
    end
    $sdf_annotate(sdf, dds_front_tb.dut);
  end

  function automatic void judge(int arc, real measured, real expected);
    checked[arc]++;
    if (measured > expected + TOLERANCE || measured < expected - TOLERANCE) begin
      off[arc]++;
      if (off[arc] <= SHOWN)
        $display("TIMED FAIL %s at %.3f ns: %.4f ns against the SDF's %.4f ns", arc_name[arc], $realtime, measured,
                 expected);
    end
  endfunction

  // An output edge is timed from the one input change that last moved the cell's function, since Icarus takes the
  // delay of the latest input. Icarus keeps every scheduled output event and each sends the value of its own
  // time, so an edge counts only where the function had been still for the cell's longest delay before.

  // FLOP CLK TO Q
  real flop_clock = -1.0;
  always @(posedge `FLOP_CLK) flop_clock = $realtime;
  always @(`FLOP_Q)
    if (`FLOP_RN === 1'b1 && flop_clock >= 0 && !$isunknown(`FLOP_Q))
      judge(0, $realtime - flop_clock, `FLOP_Q ? `FLOP_RISE : `FLOP_FALL);

  // ADDER CI TO CO
  logic [2:0] adder_in;                      // A, B, CI
  logic       adder_carry;
  real        adder_moved = -1.0;
  logic       adder_by_ci = 1'b0;
  logic       adder_still = 1'b0;
  always @(`ADDER_A, `ADDER_B, `ADDER_CI) begin
    logic [2:0] now_in;
    logic       carry;
    now_in = {`ADDER_A, `ADDER_B, `ADDER_CI};
    carry = now_in[2] & now_in[1] | now_in[0] & (now_in[2] | now_in[1]);
    if (carry !== adder_carry) begin
      adder_still = adder_moved >= 0 && $realtime - adder_moved > `ADDER_SETTLE;
      adder_moved = $realtime;
      adder_by_ci = (now_in ^ adder_in) === 3'b001;
    end
    adder_carry = carry;
    adder_in = now_in;
  end
  always @(`ADDER_CO)
    if (adder_by_ci && adder_still && !$isunknown(`ADDER_CO))
      judge(1, $realtime - adder_moved, `ADDER_CO ? `ADDER_RISE : `ADDER_FALL);

  // GATE A AND B TO Y
  logic [1:0] gate_in;                       // A, B
  real        gate_moved = -1.0;
  logic [1:0] gate_by = 2'b00;
  logic       gate_still = 1'b0;
  always @(`GATE_A, `GATE_B) begin
    logic [1:0] now_in;
    now_in = {`GATE_A, `GATE_B};
    if ((now_in[1] ^ now_in[0]) !== (gate_in[1] ^ gate_in[0])) begin
      gate_still = gate_moved >= 0 && $realtime - gate_moved > `GATE_SETTLE;
      gate_moved = $realtime;
      gate_by = $isunknown(now_in ^ gate_in) ? 2'b00 : now_in ^ gate_in;
    end
    gate_in = now_in;
  end
  always @(`GATE_Y)
    if (gate_still && !$isunknown(`GATE_Y)) begin
      if (gate_by == 2'b10)
        judge(2, $realtime - gate_moved, `GATE_Y ? `GATE_A_RISE : `GATE_A_FALL);
      else if (gate_by == 2'b01)
        judge(3, $realtime - gate_moved, `GATE_Y ? `GATE_B_RISE : `GATE_B_FALL);
    end

  // ROUTED NETS
  real clock_driven = -1.0, long_driven = -1.0;
  always @(`CLOCK_NET_DRIVER) clock_driven = $realtime;
  always @(`CLOCK_NET_SINK)
    if (clock_driven >= 0 && !$isunknown(`CLOCK_NET_SINK))
      judge(4, $realtime - clock_driven, `CLOCK_NET_SINK ? `CLOCK_NET_RISE : `CLOCK_NET_FALL);
  always @(`LONG_NET_DRIVER) long_driven = $realtime;
  always @(`LONG_NET_SINK)
    if (long_driven >= 0 && !$isunknown(`LONG_NET_SINK))
      judge(5, $realtime - long_driven, `LONG_NET_SINK ? `LONG_NET_RISE : `LONG_NET_FALL);

  final
    for (int arc = 0; arc < ARCS; arc++)
      $display("TIMED %0d %s: %0d edges, %0d off", arc, arc_name[arc], checked[arc], off[arc]);

endmodule
