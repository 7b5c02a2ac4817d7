// Self-checking bench of napreg_pgf (RTL or the routed netlist, same ports).
//
// The reference model is the filter's specification, written here without
// the RTL's structure (no synchroniser, no clock gates, no counter width):
//   - PG is low whenever EN or pg_raw is low (at once, with or without CLK);
//   - PG rises on the 321st rising CLK edge after EN and pg_raw are both high
//     (edges count only while both stay high; a stopped CLK counts none):
//     the first edge comes 0 to 6.4 ns after the release, so PG rises after
//     320 to 321 periods, 2.048 to 2.054 us at 156.25 MHz;
//   - if EN rises while CLK is high (pg_raw high), the AND gate makes a rising
//     edge of its own that the filter may or may not take: PG may then rise
//     on the 320th edge too (the only case the model leaves open);
//   - PG never rises less than 2000 ns after the release (checked in time on
//     every rise of PG, whatever the model says).
// Inputs move 0.3 to 2.5 ns after a falling CLK edge (the exact cases) or
// after a rising one (the EN-while-CLK-high cases), never on an edge.
//
// Reset test: flops start unknown (x). The main copy's inputs are unknown
// until VDDD is up at 0.5 ns and then driven low. Six more copies of the
// filter power up in the states of VDDD's rise (EN and pg_raw low, CLK
// running or stopped high), or with only one of EN and pg_raw low; two of
// them (e, f) hold EN and pg_raw low from time zero by their declarations,
// with no event at all, CLK running on e and stopped low on f. Each must show
// a known PG after its clear and through a later release. Every comparison of
// every copy after its clear also counts an unknown PG (x or z) in
// unknown_after_reset.
//
// Prints one line: PGF_RESULT view=... checks=N failures=N unknown_after_reset=N
`timescale 1ns/1ps

module napreg_pgf_tb;
  localparam real HALF = 3.2;        // 156.25 MHz
  localparam int  EDGES = 321;       // PG rises on this rising edge after release
  localparam real MIN_WINDOW = 2000; // ns, the specification's least window
  localparam int  SEED0 = 20261223;  // fixed seed of the random phase

  integer checks = 0, failures = 0, unknowns = 0;
  integer seed = SEED0;
  bit in_reset_test = 1'b1;          // the main copy is compared after it

  // ---------------------------------------------------------------- clock
  logic clk = 1'b0;
  bit   clk_on = 1'b0;
  always begin
    if (clk_on) begin
      clk = 1'b1; #(HALF);
      clk = 1'b0; #(HALF);
    end else #0.1;
  end

  // ---------------------------------------------------------- main copy
  logic en = 1'bx, pg_raw = 1'bx;   // undriven until VDDD is up (0.5 ns)
  wire  pg;
  napreg_pgf dut (.clk(clk), .en(en), .pg_raw(pg_raw), .pg(pg));

  // reference model
  integer ref_edges = 0;   // rising CLK edges since en & pg_raw rose
  bit     loose = 1'b0;    // released by EN while CLK high: edge 320 or 321
  realtime t_rel = 0;      // time en & pg_raw last rose
  always @(posedge clk) if (en && pg_raw) ref_edges = ref_edges + 1;
  always @(en or pg_raw)
    if (!(en && pg_raw)) begin
      ref_edges = 0; loose = 1'b0;
    end else begin
      t_rel = $realtime;
    end

  task automatic fail(input string what, input bit main = 1'b1);
    failures = failures + 1;
    if (failures <= 20 && main)
      $display("FAIL t=%0.3f ns: %s (en=%b pg_raw=%b pg=%b edges=%0d loose=%b)",
               $realtime, what, en, pg_raw, pg, ref_edges, loose);
    else if (failures <= 20)
      $display("FAIL t=%0.3f ns: %s", $realtime, what);
  endtask

  // one comparison of the main copy against the model
  task automatic check(input string where);
    bit exp;
    checks = checks + 1;
    if ($isunknown(pg)) begin
      unknowns = unknowns + 1;
      fail({"PG unknown at ", where});
      return;
    end
    if (!(en && pg_raw)) exp = 1'b0;
    else if (ref_edges >= EDGES) exp = 1'b1;
    else if (loose && ref_edges == EDGES - 1) return;   // either is right
    else exp = 1'b0;
    if (pg !== exp) fail($sformatf("PG %b, model %b, at %s", pg, exp, where));
  endtask

  // what the run went through (printed, for the record)
  integer n_rise = 0, n_fall_high = 0, n_loose = 0, n_stop = 0, n_short = 0;
  always @(negedge pg) if (!in_reset_test) n_fall_high = n_fall_high + 1;
  always @(negedge pg_raw) if (!in_reset_test && en && ref_edges > 0 && ref_edges < EDGES - 1) n_short = n_short + 1;
  always @(posedge loose) n_loose = n_loose + 1;

  // PG never rises before 2 us of release
  always @(posedge pg) begin
    n_rise = n_rise + 1;
    checks = checks + 1;
    if (!(en && pg_raw)) fail("PG rose with EN or pg_raw low");
    else if ($realtime - t_rel < MIN_WINDOW)
      fail($sformatf("PG rose %0.1f ns after release", $realtime - t_rel));
  end

  // Power (white box, on the two clock-gate instances, which keep their names
  // in the routed netlist): with EN low the AND gate's output never moves,
  // and the filter's gated clock never rises while PG is high or while EN or
  // pg_raw is low. Each edge is a comparison; a wrong one a failure.
  realtime t_en = 0;                 // last move of EN (its own fall moves the gate)
  always @(en) t_en = $realtime;
  always @(dut.u_clk_en.X) if (!in_reset_test) begin
    checks = checks + 1;
    if (en === 1'b0 && $realtime != t_en) fail("AND gate output moved with EN low");
  end
  always @(posedge dut.u_clk_run.GCLK) if (!in_reset_test) begin
    checks = checks + 1;
    if (pg !== 1'b0) fail("gated clock rose with PG high");
    else if (!(en && pg_raw)) fail("gated clock rose with EN or pg_raw low");
  end

  // compare on every falling CLK edge (the clock moves nothing then)
  always @(negedge clk) if (!in_reset_test) check("CLK falling");

  // ------------------------------------------------------------ drivers
  function automatic real urand(input real lo, input real hi);
    integer r;
    r = $random(seed);
    urand = lo + (hi - lo) * ((r & 32'h7fff_ffff) / 2147483647.0);
  endfunction
  function automatic integer irand(input integer lo, input integer hi);
    integer r;
    r = $random(seed);
    irand = lo + ((r & 32'h7fff_ffff) % (hi - lo + 1));
  endfunction

  // set EN and pg_raw in the low phase (exact), or in the high phase
  // (high = 1: EN rising there may add a gate edge), then compare 0.5 ns later
  task automatic drive(input bit e, input bit p, input bit high = 1'b0);
    if (clk_on) begin
      if (high) @(posedge clk); else @(negedge clk);
      #(urand(0.3, 2.5));
    end
    // EN rising on a high CLK (pg_raw high) is an edge of the AND gate
    if (clk && !en && e && p) loose = 1'b1;
    en = e; pg_raw = p;
    #0.5 check("input change");
  endtask

  // CLK edges while compared on each falling edge
  task automatic cycles(input integer n);
    repeat (n) @(negedge clk);
  endtask

  // stop CLK (held low, or held high after one more rising edge) for ns
  // nanoseconds, comparing every 10 ns
  task automatic stop_clk(input real ns, input bit high);
    @(negedge clk);
    #1.0 clk_on = 1'b0;               // the generator stops at the end of this low phase
    n_stop = n_stop + 1;
    #(HALF);
    if (high) clk = 1'b1;
    repeat ($rtoi(ns / 10)) #10 check("CLK stopped");
  endtask

  task automatic start_clk();
    #(urand(0.3, 2.0));
    clk_on = 1'b1;
  endtask

  // ------------------------------------------------------- reset copies
  // a: VDDD's rise with CLK running; b: the same with CLK stopped high until
  // 100 ns; c: EN high, pg_raw low; d: EN low, pg_raw high; e: EN and pg_raw
  // low from time zero (declared so: no event), CLK running; f: the same with
  // CLK stopped low (as declared) until 100 ns. Released together.
  logic ra_en = 'x, ra_pg = 'x, rb_en = 'x, rb_pg = 'x, rc_en = 'x, rc_pg = 'x, rd_en = 'x, rd_pg = 'x;
  logic re_en = 1'b0, re_pg = 1'b0, rf_en = 1'b0, rf_pg = 1'b0;
  logic clk_b, clk_f;
  assign clk_b = (clk_on && $realtime > 100) ? clk : 1'b1;
  assign clk_f = (clk_on && $realtime > 100) ? clk : 1'b0;
  wire pga, pgb, pgc, pgd, pge, pgf;
  napreg_pgf ua (.clk(clk),   .en(ra_en), .pg_raw(ra_pg), .pg(pga));
  napreg_pgf ub (.clk(clk_b), .en(rb_en), .pg_raw(rb_pg), .pg(pgb));
  napreg_pgf uc (.clk(clk),   .en(rc_en), .pg_raw(rc_pg), .pg(pgc));
  napreg_pgf ud (.clk(clk),   .en(rd_en), .pg_raw(rd_pg), .pg(pgd));
  napreg_pgf ue (.clk(clk),   .en(re_en), .pg_raw(re_pg), .pg(pge));
  napreg_pgf uf (.clk(clk_f), .en(rf_en), .pg_raw(rf_pg), .pg(pgf));

  task automatic check_reset(input string where, input bit exp);
    logic [5:0] v;
    byte name;
    v = {pga, pgb, pgc, pgd, pge, pgf};
    for (int i = 0; i < 6; i++) begin
      name = 8'h61 + 5 - i;   // the copy's letter, a to f
      checks = checks + 1;
      if ($isunknown(v[i])) begin
        unknowns = unknowns + 1;
        fail($sformatf("reset copy %c: PG unknown at %s", name, where), 1'b0);
      end else if (v[i] !== exp)
        fail($sformatf("reset copy %c: PG %b, expected %b at %s", name, v[i], exp, where), 1'b0);
    end
  endtask

  // --------------------------------------------------------------- tests
  integer k, n, kind;
  initial begin
    // ---- reset test: flops unknown, the clear alone must make PG known.
    // Inputs are unknown until VDDD is up, then take their power-up levels.
    #0.5;
    en = 0; pg_raw = 0;
    ra_en = 0; ra_pg = 0; rb_en = 0; rb_pg = 0; rc_en = 1; rc_pg = 0; rd_en = 0; rd_pg = 1;
    #0.5;
    check_reset("power-up, CLK stopped", 1'b0);
    clk_on = 1'b1;
    repeat (20) begin @(negedge clk); check_reset("cleared, CLK running", 1'b0); end
    @(negedge clk); #1.0;
    ra_en = 1; ra_pg = 1; rb_en = 1; rb_pg = 1; rc_pg = 1; rd_en = 1;
    re_en = 1; re_pg = 1; rf_en = 1; rf_pg = 1;
    repeat (EDGES - 10) begin @(negedge clk); check_reset("counting after reset", 1'b0); end
    repeat (30) @(negedge clk);
    check_reset("released after reset", 1'b1);
    ra_pg = 0; rb_en = 0; rc_pg = 0; rd_en = 0; re_pg = 0; rf_en = 0;
    #0.5 check_reset("cleared again", 1'b0);
    // the main copy's own reset: it has been cleared all along by EN low
    in_reset_test = 1'b0;
    check("main copy after reset");

    // ---- directed
    // 1. EN, then pg_raw: PG after the window, falls at once with pg_raw
    drive(1, 0); cycles(5);
    drive(1, 1); cycles(EDGES + 20);
    drive(1, 0); cycles(5);
    // 2. pg_raw glitches shorter than the window: PG stays low
    for (k = 1; k <= 8; k++) begin
      drive(1, 1); cycles(k * 37);
      drive(1, 0); cycles(2);
    end
    // one edge short, then exactly the window
    drive(1, 1); cycles(EDGES - 1); drive(1, 0); cycles(3);
    drive(1, 1); cycles(EDGES + 1); drive(1, 0); cycles(3);
    // 3. low glitches of pg_raw while PG is high: PG falls at once and restarts
    drive(1, 1); cycles(EDGES + 5);
    for (k = 0; k < 4; k++) begin
      drive(1, 0); cycles(k);      // k = 0: a glitch inside one clock phase
      drive(1, 1); cycles(EDGES + 3);
    end
    // 4. EN toggling with pg_raw high
    drive(0, 1); cycles(10);
    drive(1, 1); cycles(100);
    drive(0, 1); cycles(3);
    drive(1, 1); cycles(EDGES + 4);
    drive(0, 1); cycles(3);                   // EN low with PG high: at once
    // 5. CLK stopped: PG stays low, counting resumes where it stood
    drive(1, 1); cycles(50);
    stop_clk(3000, 0);                        // 3 us without CLK, stopped low
    start_clk(); cycles(EDGES - 60);           // not there yet
    cycles(20);                               // there
    drive(1, 0); cycles(2);
    drive(1, 1); cycles(10);
    stop_clk(2500, 1);                        // stopped high
    drive(1, 0);                              // pg_raw falls without CLK
    #20 check("pg_raw low, CLK stopped");
    drive(1, 1);
    #2000 check("CLK stopped, 2 us");
    start_clk(); cycles(EDGES + 2);
    stop_clk(500, 0);                         // PG high, CLK stopped: holds
    drive(0, 1);                              // EN low without CLK: PG low at once
    drive(1, 1);
    #100 check("EN back, CLK stopped");
    start_clk(); cycles(EDGES + 2);
    // 6. EN rising while CLK is high (the gate's own edge): either edge
    drive(0, 1); cycles(3);
    drive(1, 1, 1); cycles(EDGES + 3);
    drive(0, 1, 1); cycles(3);                // EN falling in the high phase

    // ---- seeded random: pulses and glitches of every length around the window
    for (n = 0; n < 160; n++) begin
      kind = irand(0, 9);
      case (kind)
        0, 1: begin drive(1, 1); cycles(irand(1, EDGES - 2)); drive(1, 0); cycles(irand(1, 4)); end
        2, 3: begin drive(1, 1); cycles(irand(EDGES - 2, EDGES + 40)); drive(1, 0); cycles(irand(0, 3)); end
        4:    begin drive(1, 1); cycles(irand(EDGES, EDGES + 10)); drive(1, 0); drive(1, 1); cycles(irand(1, 400)); end
        5:    begin drive(irand(0, 1), irand(0, 1)); cycles(irand(1, 30)); end
        6:    begin drive(0, 1); cycles(irand(0, 5)); drive(1, 1, irand(0, 1)); cycles(irand(EDGES - 5, EDGES + 5)); end
        7:    begin drive(1, 1); cycles(irand(0, 300)); stop_clk(urand(20, 800), irand(0, 1));
                    if (irand(0, 1)) drive(irand(0, 1), irand(0, 1));
                    start_clk(); cycles(irand(1, 400)); end
        8:    begin drive(1, 1, 1); cycles(irand(300, 330)); drive(irand(0, 1), 1, 1); cycles(irand(1, 5)); end
        default: begin drive(1, irand(0, 1)); cycles(irand(1, 2 * EDGES)); end
      endcase
    end
    drive(0, 0); cycles(5);

    $display("PGF_COVER PG rises %0d, PG falls %0d, pg_raw pulses shorter than the window %0d, EN rising on a high CLK %0d, CLK stops %0d",
             n_rise, n_fall_high, n_short, n_loose, n_stop);
    $display("PGF_RESULT view=%s checks=%0d failures=%0d unknown_after_reset=%0d",
`ifdef NETLIST
             "netlist",
`else
             "rtl",
`endif
             checks, failures, unknowns);
    $finish;
  end

  // a bench that hangs prints no result line, so the script fails
  initial begin
    #(20_000_000);   // 20 ms
    $display("FAIL: time-out");
    $finish;
  end
endmodule
