`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        mode,
    input  logic        we,
    input  logic        re,
    input  logic        ret,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [15:0] bm,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic [15:0] en,
    output logic        pch_b,
    output logic        wwl_en,
    output logic        rwl_en,
    output logic        underdrive,
    output logic        lat
);

  // phase chain
  // The stage bits form a thermometer that start loads and that empties from stage_0 upward,
  // so with no request the chain holds nothing after four steps, from any state.
  logic stage_0, stage_01, stage_012;
  logic evaluate, precharge_off, latch_open;
  logic second_cycle, precharge_hold;

  // captured access
  logic [3:0]  address;
  logic [15:0] data, mask;
  logic        write, slow, masked;

  logic busy, step, start, mask_request, mask_write;
  logic phase_clock, capture_clock, data_clock, mask_clock;

  assign busy  = stage_012 | precharge_off;
  assign step  = !slow | second_cycle | !busy;
  // ret holds every request off, so nothing starts in retention while vdd is still up
  assign start = (we | re) & !ret & !stage_012 & step;

  // clock gates
  // In the slow mode the phase chain steps on every second clock, so each stage lasts two cycles.
  // step is high whenever the sequencer is idle, so a request is taken on any edge then.
  // The data and mask gates hang off the capture clock so that they switch only on start edges, not
  // every cycle. Both sit one gate below it, so the data and mask registers clock together and the
  // flow needs no hold cells on din and bm; reads and unmasked writes leave the mask registers unclocked.
  sg13g2_lgcp_1 phase_gate   (.GCLK(phase_clock),   .CLK(clk),           .GATE(step));
  sg13g2_lgcp_1 capture_gate (.GCLK(capture_clock), .CLK(clk),           .GATE(start));
  sg13g2_lgcp_1 data_gate    (.GCLK(data_clock),    .CLK(capture_clock), .GATE(we));
  sg13g2_lgcp_1 mask_gate    (.GCLK(mask_clock),    .CLK(capture_clock), .GATE(mask_write));

  // stages 0 pre, 1 and 2 evaluate, 3 latch
  always_ff @(posedge phase_clock) begin
    stage_0       <= start;
    stage_01      <= start | stage_0;
    stage_012     <= start | stage_01;
    evaluate      <= stage_01;
    precharge_off <= stage_012;
    latch_open    <= !write & stage_012 & !stage_01;
  end

  always_ff @(posedge clk)
    second_cycle <= slow & busy & !second_cycle & !start;

  // precharge stays off until the falling edge after the access, half a cycle after lat closes
  always_ff @(negedge clk)
    precharge_hold <= precharge_off;

  always_ff @(posedge capture_clock) begin
    address <= addr;
    write   <= we;
    slow    <= mode;
  end

  assign mask_request = !(&bm);
  assign mask_write   = we & mask_request;

  always_ff @(posedge data_clock) begin
    data   <= din;
    masked <= mask_request;
  end

  // the mask registers keep the last masked write's bits through unmasked writes, which ignore them
  always_ff @(posedge mask_clock)
    mask <= bm;

  // array side
  // Gating by busy and write keeps the decoder and write bitlines at rest between accesses.
  assign a          = address & {4{busy}};
  assign d          = data & {16{write & busy}};
  assign en         = mask | {16{!underdrive}};
  assign underdrive = write & busy & masked;
  assign wwl_en     = write & evaluate;
  assign rwl_en     = !write & evaluate;
  assign lat        = latch_open;
  assign pch_b      = precharge_off | precharge_hold;

endmodule
