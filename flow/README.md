# Search logic through the stock flow

`tousca_sar` goes from `logic/tousca_sar.sv` to a routed sky130hd block through the
stock OpenROAD flow in `$FLOW_HOME`, with `config.mk` and `constraint.sdc` from
this folder. Yosys reads the SystemVerilog with its built-in slang front end. The
block has 22 registers, every one on the falling edge of CLK, and comes out as
180 cells on a 65 um square die.

```
make flow
```

This runs `benches/flow.tcl`, which empties `build/flow/`, runs the whole flow
there, times the routed database once at each corner and prints the figures of
the flow bench. The sign-off configuration runs the same script as its `flow`
bench. It took 77 s on two cores (NUM_CORES=2 on the command line, otherwise
the flow takes every core that `nproc` reports).

## Constraints

| Port | Constraint |
|---|---|
| clk | 100 kHz clock, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| cmp | arrives 0 to 1000 ns after the rising edge, when the comparator has latched |
| en | asynchronous, at most 20 ns to the clear pins of `en_sync`, no removal check |
| fast, cmp_en, done, trim[5:0] | settled 1000 ns before the next rising edge, the comparator's strobe |

EN clears the synchroniser at once and its release is retimed there, so only
its delay is bounded. The clock on the EN port bounds the path to FAST, which
follows EN through one gate. Every cell and net is derated by 5%, early and late.

## Corners

The flow repairs and times two corners: slow (`ss_100C_1v60`) and fast
(`ff_n40C_1v95`), with a hold margin of 0.1 ns. Synthesis maps at the platform's
typical Liberty. Parasitics come from the flow's own extraction of the routed
block, which has a single RC corner.

The flow's reports give only the worst slack over both corners, so
`scripts/flow_timing.tcl` reads `6_final.odb` with one corner's Liberty at a
time, together with the flow's final SDC and SPEF. It runs through the flow's
`make run`, so it sees the same variables as the flow.

## Figures

| Figure | Read from |
|---|---|
| route_violations | the last count in `5_2_route.log`, which must match the entries of `5_route_drc.rpt` |
| derate_pct | the `set_timing_derate` lines that the flow wrote into `6_final.sdc`, the smaller side |
| setup_slack_slow_ns, hold_slack_slow_ns | `timing_slow.rpt`, written by `scripts/flow_timing.tcl` |
| setup_slack_fast_ns, hold_slack_fast_ns | `timing_fast.rpt`, the same at the fast corner |

The procedures that read them are in `scripts/flow_report.tcl`, tested by
`tests/flow_report.test`. A missing report or an unreadable line stops the
bench with an error.

The CI run (`bash .ci/run` on a clean clone) gave these figures, the same as
the runs of `make flow` before it:

| Figure | Value |
|---|---|
| route_violations | 0 |
| derate_pct | 5.00 |
| setup_slack_slow_ns | 20.1569 |
| hold_slack_slow_ns | 0.5343 |
| setup_slack_fast_ns | 20.0251 |
| hold_slack_fast_ns | 0.1282 |

The worst setup slack is the 20 ns bound on EN. The clocked paths have
microseconds to spare at 100 kHz. The worst hold slack at the fast corner is
the register-to-register margin that the flow's hold repair left.

## Not covered here

The flow's `make lvs` fails on sky130hd as installed, and no DRC or LVS of the
GDS is run. Port delays count from the clock edge at the port, not from the
mean arrival at the registers after the clock tree. With microseconds of slack
at every port, the few hundred picoseconds of tree latency do not matter, so
the flow's own repair after clock tree synthesis is kept.
