// napreg_pgf: the power-good filter of napreg, on VDDD (1.2 V +-10 %), kit
// standard cells (sg13g2_stdcell).
//
// PG follows the comparator's pg_raw, but rises only after pg_raw (with EN)
// has held high for a release window of at least 2 us counted on CLK
// (156.25 MHz, 6.4 ns), and falls at once, without CLK, when pg_raw or EN
// falls. With CLK stopped PG stays low.
//
// Clear: clr_n = en & pg_raw clears every flop asynchronously. It is low when
// EN is low, when pg_raw is low, and through VDDD's rise (EN and pg_raw are
// both held low while VDDD rises: the pin table), so one asynchronous clear
// also serves as the power-on reset. Its release is asynchronous to CLK: two
// synchroniser flops (rsync) take it and only their output clears the counter
// and PG, so only rsync[0] can see a recovery violation (rsync[1]'s D is
// still 0 then), and it is the synchroniser's first stage.
//
// Window: PG rises on the WINDOW+1 th rising CLK edge after en & pg_raw went
// high (rsync[0] takes the first, rsync[1] the second, the counter's LAST+1
// steps the rest). The first edge comes 0 to 6.4 ns after the release, so the
// window is WINDOW to WINDOW+1 periods: 320 x 6.4 = 2048 ns to 2054.4 ns (one
// period more if rsync[0] misses its recovery time and resolves low). 2 us
// needs 313 periods; 320 leaves 2.2 % for a CLK up to 2.2 % fast.
//
// Power (budget: <= 40 uA with EN high, CLK running and PG high; <= 0.3 uA
// with EN low and CLK running):
// - CLK is stopped at the pin by EN with one plain AND gate (u_clk_en), so with
//   EN low only that gate's CLK input moves and no flop toggles. EN is on its
//   B input, the NMOS next to VSS: with EN low the series node is charged once
//   through the CLK device and holds, and the output stage stays still.
// - The filter's own clock goes through the kit's latch-based clock-gating
//   cell (u_clk_run), enabled only while pg_raw differs from PG (en & pg_raw
//   high, PG low): idle, with PG high, no flop is clocked at all, and with
//   pg_raw low every flop is held in clear and needs no clock. The latch
//   holds the enable while the clock is high, so the gated clock has no runt
//   pulse from an enable that moves with the clock; the enable's asynchronous
//   rise from clr_n can at worst shorten the first pulse, which only the
//   synchroniser's first stage takes (the counter and PG are still cleared).
//   A D-input enable would clock all 12 flops while idle; a gate without a
//   latch would pass a runt when PG rises just after a rising edge.
// - With EN low the current is the cells' leakage, most of it the 12 flops'
//   (37 nA each at ff, 105 C, 1.32 V). The counter is a 9-bit linear feedback
//   shift register, not a binary one: one XNOR for its next state in place of
//   a 9-bit incrementer (eight XOR/XNOR and a carry chain), which leaked about
//   0.15 uA of the filter's 0.83 uA there (0.63 uA with the LFSR and no port
//   buffers: still over 0.3 uA at that corner, which the flops alone exceed).
//   While it counts (2 us a wake-up) it draws more than the binary counter
//   did, 76 against 70 uA at tt, as half its bits move each step.
`timescale 1ns/1ps

module napreg_pgf (
  input  logic clk,     // 156.25 MHz reference clock (VDDD); from a block napreg does not supply
  input  logic en,      // macro enable, asynchronous to clk
  input  logic pg_raw,  // comparator's power-good (napreg_pgc), asynchronous to clk
  output logic pg       // filtered power-good
);
  // release window in CLK periods (the least, see above), and the counter's
  // steps before PG rises: two periods go to the synchroniser
  localparam int unsigned WINDOW = 320;
  localparam int unsigned LAST   = WINDOW - 2;

  // Counter: lfsr(k+1) = {lfsr(k)[7:0], ~(lfsr(k)[8] ^ lfsr(k)[4])}, the
  // primitive x^9 + x^5 + 1 with XNOR feedback: 511 states from the cleared
  // 0 before it repeats (all ones is the one state it never reaches), so the
  // state after LAST = 318 steps, TERM, is met first at step 318.
  function automatic logic [8:0] lfsr_next(input logic [8:0] q);
    lfsr_next = {q[7:0], ~(q[8] ^ q[4])};
  endfunction
  function automatic logic [8:0] lfsr_after(input int unsigned n);
    lfsr_after = '0;
    for (int unsigned i = 0; i < n; i++) lfsr_after = lfsr_next(lfsr_after);
  endfunction
  localparam logic [8:0] TERM = lfsr_after(LAST);

  logic clr_n;                // asynchronous clear, low while EN or pg_raw is low
  logic gclk;                 // CLK after EN
  logic run;                  // pg_raw differs from PG: the filter needs its clock
  logic fclk;                 // the filter's gated clock
  logic [1:0] rsync;          // reset synchroniser
  logic rst_n;                // clr_n, released on a clock edge
  logic [8:0] cnt;            // release counter (LFSR)

  // always_comb, not assign: it runs once at time zero after every always
  // procedure has started, so a clear held low from time zero (EN and pg_raw
  // low with no event) still reaches the flops as an edge (x to 0)
  always_comb clr_n = en & pg_raw;
  assign run   = clr_n & ~pg;
  assign rst_n = rsync[1];

  // CLK stopped at the pin by EN: one plain gate of the kit, not a clock-gate cell
  sg13g2_and2_1 u_clk_en (.X(gclk), .A(clk), .B(en));

  // the filter's clock only while pg_raw differs from PG (kit clock-gating cell)
  sg13g2_lgcp_1 u_clk_run (.GCLK(fclk), .CLK(gclk), .GATE(run));

  // reset synchroniser: cleared at once by clr_n, released two edges later
  always_ff @(posedge fclk or negedge clr_n)
    if (!clr_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};

  // release counter and PG. No hold term: fclk stops as soon as PG is high,
  // and the counter is cleared with PG.
  always_ff @(posedge fclk or negedge rst_n)
    if (!rst_n) begin
      cnt <= '0;
      pg  <= 1'b0;
    end else begin
      cnt <= lfsr_next(cnt);
      if (cnt == TERM) pg <= 1'b1;
    end
endmodule
