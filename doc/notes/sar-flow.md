# State machine through the stock OpenROAD flow

calibration_sar goes through the stock ORFS flow for sky130hd by `flow/sar_flow.sh` (`make flow`, or the command bench sar_flow). Synthesis maps at the platform's typical Liberty, and every repair after it runs with CORNERS = slow fast, from the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty, with a hold and setup margin of 0.1 ns. The SDC in flow/constraint.sdc sets the 20 ns clock and a 5% derate, early and late, on cells and nets. The flow runs on one thread in build/flow.

The figures are then taken again outside the flow. OpenROAD reads the final database and the flow's SPEF with one corner's Liberty at a time and the committed SDC, with the clock propagated, and check_setup must come back clean. Each corner's slack is the worse of setup (recovery included) and hold (removal included). The violations are the detailed router's DRC count and antenna nets from the route metrics, plus the markers of the flow's KLayout DRC on the final GDS.

## Figures

From `signoff sim signoff/didztc.toml sar_flow --corner tt --samples 0 --out /tmp/flow/run1`, run on 2026-12-23 (1 min 50 s on one thread):

| Figure | Slow | Fast |
|---|---|---|
| Setup slack | 8.799 ns | 9.538 ns |
| Hold slack | 0.848 ns | 0.240 ns |
| Max slew, capacitance and fanout violations | 0 | 0 |

- Worst setup path: decision into code[3], against half a period of input delay.
- Worst hold path at the fast corner: done's own feedback through one gate, with the derate and 0.05 ns of hold uncertainty.
- Routing DRC, antenna and KLayout DRC violations: 0, 0 and 0.
- 141 instances (18 registers, 46 taps), 1064 um2 of cells on a 70 x 70 um die.
- Power: 81.9 uW at the slow corner, from the flow's final report. It uses OpenSTA's default activity (inputs toggle at 0.1 of the clock rate, with no activity file), so it is an estimate and not a measured activity.

The flow's own final report, with both corners in one session, gives 8.799 ns setup and 0.236 ns hold, within 4 ps of the figures above.

## Asynchronous enable

en is asynchronous to clk and reaches only clear and set pins. The SDC gives its paths no hold or removal check and holds them to one period in place of a recovery check, so its assertion is still bounded. It names only ports, so it serves the present RTL and one with a two-flop reset synchroniser on en alike.

In the present RTL, en clears the state registers directly, so the release of en is not timed against clk at all. We tried a copy of the RTL with a two-flop synchroniser (not committed), where en clears the two synchroniser registers and the second one clears the state registers. The same SDC then held en into the synchroniser to the 20 ns bound (slack 20.05 ns at slow), and timed the synchroniser's output into the state registers for recovery (18.19 ns at slow) and removal (0.29 ns at slow). Its worst slacks were 0.289 ns at slow and 0.114 ns at fast, with no violations, from `flow/sar_flow.sh` in that copy on 2026-12-23.

## Traps

- The stock sky130hd DRC deck asks for four threads. The script runs a copy of it in build/flow with threads(1).
- ORFS drops files into the folder that it runs from, so the script runs `make -f $FLOW_HOME/Makefile` from build/flow rather than from the ORFS tree.
- OpenSTA's check_setup returns 1 when it finds nothing, and 0 when it finds an unconstrained endpoint.
- The stock KLayout deck checks the back end only (FEOL = false), and the SPEF comes from one OpenRCX model.
- Synthesis leaves four unused half-adder SUM nets, which the resizer reports as one-pin nets (RSZ-0104). They carry no logic.
