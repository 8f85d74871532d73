// TOUSCA channel as a system designer sees it: the cell held at its potential,
// the working-electrode current copied into the 200 kOhm readout, the trim DAC
// and the strobed comparator. Parameters marked fitted come from block
// simulations at one corner (benches/model.tcl).

`include "constants.vams"
`include "disciplines.vams"

module tousca_channel(vdd, vss, en, clk, vref_we, vref_re, we, re, ce, out, buf_out,
                      cmp, cmp_en, fast, trim5, trim4, trim3, trim2, trim1, trim0);
  inout vdd, vss, en, clk, vref_we, vref_re, we, re, ce, out, buf_out;
  inout cmp, cmp_en, fast, trim5, trim4, trim3, trim2, trim1, trim0;
  electrical vdd, vss, en, clk, vref_we, vref_re, we, re, ce, out, buf_out;
  electrical cmp, cmp_en, fast, trim5, trim4, trim3, trim2, trim1, trim0;
  electrical master, slave;

  // fitted
  parameter real gain = 1.0 from (0:inf);              // resistor current over cell current
  parameter real r_out = 200e3 from (0:inf);           // readout resistor (ohm)
  parameter real offset = 0;                           // zero-current offset at code 32, input-referred (A)
  parameter real weight0 = 2.5e-9 from [0:inf);        // trim bit currents at OUT (A)
  parameter real weight1 = 5e-9 from [0:inf);
  parameter real weight2 = 10e-9 from [0:inf);
  parameter real weight3 = 20e-9 from [0:inf);
  parameter real weight4 = 40e-9 from [0:inf);
  parameter real weight5 = 80e-9 from [0:inf);
  parameter real error = 0;                            // cell potential error at zero current (V)
  parameter real r_we = 0 from [0:inf);                // fall of the potential with cell current (ohm)
  parameter real supply_g = 0;                         // input-referred current per supply volt (A/V)
  parameter real supply_c = 0;                         // input-referred current per supply slope (A s/V)
  parameter real potential_g = 0;                      // cell potential per supply volt
  parameter real potential_c = 0;                      // cell potential per supply slope (s)
  parameter real cmp_offset = 0;                       // BUF - OUT at the comparator's trip (V)
  parameter real vdd_fit = 1.8 from (0:inf);           // supply at which the rest was fitted (V)

  // design values, not fitted
  parameter real keep = 400e-9 from (0:inf);           // keep-alive sink at rest (A)
  parameter real keep_fast = 2e-6 from (0:inf);        // keep-alive sink while FAST is high (A)
  parameter real clamp = 30e-6 from (0:inf);           // MP_PASS limit while FAST is high (A)
  parameter real r_short = 2e3 from (0:inf);           // WE-CE switch while EN is low (ohm)

  // idealised loops and switching
  parameter real g_loop = 1.0 from (0:inf);            // transconductance of the three ideal loops (S)
  parameter real g_leak = 1e-12 from (0:inf);          // keeps floating nodes defined with EN low (S)
  parameter real v_logic = 0.05 from (0:inf);          // width of a logic threshold (V)
  parameter real v_resolve = 50e-6 from (0:inf);       // comparator input that gives a full decision (V)
  parameter real c_hold = 1e-12 from (0:inf);
  parameter real g_switch = 1e-3 from (0:inf);
  parameter real i_smooth = 10e-9 from (0:inf);        // corner width of the current limits (A)

  real supply, half, en_on, fast_on, cmp_on, clk_high;
  real bit0, bit1, bit2, bit3, bit4, bit5, trim_current;
  real target, sink, pass_free, pass, cell_current, coupling, readout, decision;

  analog function real level;
    input x, width;
    real x, width;
    begin
      level = 0.5 * (1.0 + tanh(x / width));
    end
  endfunction

  // soft max(x, 0) with a corner of the given width
  analog function real softplus;
    input x, width;
    real x, width;
    begin
      if (x > 0)
        softplus = x + width * ln(1.0 + exp(-x / width));
      else
        softplus = width * ln(1.0 + exp(x / width));
    end
  endfunction

  analog begin
    supply = V(vdd, vss);
    half = 0.5 * supply;

    // logic inputs
    en_on = level(V(en, vss) - half, v_logic);
    fast_on = level(V(fast, vss) - half, v_logic);
    cmp_on = en_on * level(V(cmp_en, vss) - half, v_logic);
    clk_high = level(V(clk, vss) - half, v_logic);
    bit0 = level(V(trim0, vss) - half, v_logic);
    bit1 = level(V(trim1, vss) - half, v_logic);
    bit2 = level(V(trim2, vss) - half, v_logic);
    bit3 = level(V(trim3, vss) - half, v_logic);
    bit4 = level(V(trim4, vss) - half, v_logic);
    bit5 = level(V(trim5, vss) - half, v_logic);

    // trim DAC, offset binary about code 32
    trim_current = weight0 * bit0 + weight1 * bit1 + weight2 * bit2 + weight3 * bit3
                   + weight4 * bit4 - weight5 * (1.0 - bit5);

    // WE loop: MP_PASS sources, the keep-alive sink pulls down. The loops are
    // left without a current limit while FAST is low, because a flat limit
    // a few hundred microvolts from the target leaves Newton no slope to
    // find the operating point from.
    sink = keep + (keep_fast - keep) * fast_on;
    target = V(vref_we, vss) + error;
    pass_free = sink + (target - V(we, vss)) / (r_we + 1.0 / g_loop);
    pass = softplus(pass_free, i_smooth) - fast_on * softplus(pass_free - clamp, i_smooth);
    cell_current = pass - sink;
    I(vdd, we) <+ en_on * pass;
    I(we, vss) <+ en_on * sink;

    // Supply coupling to the cell, small signal. It leaves the WE loop as
    // current beside MP_PASS, so the copy carries it too.
    coupling = (potential_g * (supply - vdd_fit) + potential_c * ddt(supply)) / (r_we + 1.0 / g_loop);
    I(vss, we) <+ en_on * coupling;

    // CE loop: the control amplifier sinks what the cell carries
    I(ce, vss) <+ en_on * g_loop * (V(re, vss) - V(vref_re, vss));
    I(we, ce) <+ (1.0 - en_on) * V(we, ce) / r_short;

    // readout: buffer, resistor, mirror and trim at OUT
    I(buf_out, vss) <+ en_on * g_loop * (V(buf_out, vss) - V(vref_we, vss));
    I(buf_out, out) <+ V(buf_out, out) / r_out;
    readout = gain * (cell_current + coupling + offset + supply_g * (supply - vdd_fit)
                      + supply_c * ddt(supply)) - trim_current;
    I(out, vss) <+ en_on * readout;

    // strobed comparator: the master tracks while CLK is low, the slave
    // takes its decision at the rising edge and holds it while CLK is low
    decision = tanh((V(buf_out, out) - cmp_offset) / v_resolve);
    I(master, vss) <+ c_hold * ddt(V(master, vss))
                      + g_switch * (1.0 - clk_high) * (V(master, vss) - decision);
    I(slave, vss) <+ c_hold * ddt(V(slave, vss))
                     + g_switch * clk_high * (V(slave, vss) - V(master, vss));
    V(cmp, vss) <+ supply * cmp_on * level(V(slave, vss), 0.05);

    // leaks
    I(we, vss) <+ g_leak * V(we, vss);
    I(ce, vss) <+ g_leak * V(ce, vss);
    I(out, vss) <+ g_leak * V(out, vss);
    I(buf_out, vss) <+ g_leak * V(buf_out, vss);
    I(master, vss) <+ g_leak * V(master, vss);
    I(slave, vss) <+ g_leak * V(slave, vss);
  end
endmodule
