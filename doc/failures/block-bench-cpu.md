# Block benches over their CPU budget

The eight block decks (vctrl_ac, cml_div2, dividers, pfd, cp, bias, comp_trip, outbuf) must take at most 4.5 CPU minutes a corner in all. Run one at a time with `signoff sim signoff/txclk.toml BENCH --corner CORNER -j 1` on this machine, shared with other runs, they took 440.5 CPU seconds at tt and 458.9 s at ss_cold (schematic blocks, extracted DILFD; user plus system time of the command, runs build/h-blocks-BENCH-CORNER-base). Most of it went into time points that measured nothing: settling and windows longer than the figures needed, a 64-cycle ramp for one trip point, and copies of circuits that sat idle in most runs of a deck.

The changes are listed below with the CPU time at tt before and after, and how far the figures at tt moved.

| Bench | Change | CPU at tt (s) | Figures at tt |
|---|---|---|---|
| cp | One bias, detector and pump serve every run, in place of one for the ramp and one for the pulses, each idle in the other's runs. The ramp runs as three 5.5 us runs (up, dn, both open). Pulse runs settle one cycle and measure one, at a truncation tolerance of 1 (see the note on the pulse charge) | 155.9 to 46.2 | currents, match and compliance within 0.05%, trim currents within 0.005 uA, on_current_ua 0.9% higher and off_current_ua still under 1e-4 uA at the tighter tolerance, q_zero_ua and q_gain_pct corrected |
| cml_div2 | Ratio case 0 runs beside the chain, the chain is read over 8 output cycles, the other cases over 8 output cycles from the 7th edge in 34 input cycles, and sensitivity trials over 8 cycles from the 4th edge in 32 | 87.1 to 44.7 | ratio within 5e-5, duty within 0.003%, currents within 0.07%, min_amp_mv within 0.001 mV, dilfd_amp_mv unchanged (0.8% lower at ff) |
| dividers | Windows from 4 ns instead of 12 ns, over 32 clock and 4 fb cycles, fb2 timed on its falling edges, run ends at 39 ns instead of 62 ns | 78.9 to 41.4 | ratios within 5e-5 of 2 and 4 (1.3e-4 before), duty within 0.006%, current within 0.03% |
| comp_trip | A seven-trial bisection of the 64 ramp steps, each trial one clock edge from the operating point, in place of the 832 ns ramp; the decision run ends at 127 ns with a 400 ps cap | 43.6 to 9.1 | unchanged, with every trip at 0 mV at all five corners, as the ramp gave at tt and ss_cold |
| outbuf | Ten cycles from 12 ns instead of 16 ns, 3 ps cap instead of 1 ps | 32.7 to 11.3 | duty within 0.021%, amplitude within 0.23 mV, current within 0.2% |
| pfd | Widths on the second cycle instead of the fourth, run ends at 9.4 ns, 5 ps cap instead of 2 ps | 31.9 to 8.0 | widths within 0.08 ps |

bias and vctrl_ac were not changed. With the final decks the eight took 171.4, 174.6, 236.1, 191.7 and 173.4 CPU seconds at tt, ss, ff, ss_cold and ff_hot (runs build/h-blocks-BENCH-CORNER-v3, -v4 for cml_div2 and -v5 for cp and outbuf). ff was the slowest corner in every set of runs. Repeats of one deck on this machine moved by up to 30% (dividers at tt took 44 and 58 s back to back), so the margin to 270 s at ff is about one such swing.

The following were tried and not taken.

- A netlist `.if` that leaves a run's idle circuit out stopped ngspice under the kit's header (see the note on the netlist .if).
- Copies of the CML divider in one run. Each copy added 2.2 s to a 5.6 s sine run at tt, while the chain of VCO, DILFD and second divider stays in every run, so copies for a parallel search cost more than the runs they save.
- A 28 ps cap in dividers. It was no faster, since the edges set the steps, and a divide-by-4 ratio moved to 4.00066.
- A 400 ps cap on comp_trip's 64-cycle ramp moved comp_lo's trip from 0 to -3.125 mV.
- A 4 ps cap in outbuf moved the duty at code 0 by 0.04%.
- Sensitivity trials of 26 input cycles in cml_div2. At ss_cold the output's 12th edge came after the end of the run at 0.15 V and below, every trial failed, and min_amp_mv read 219 mV against 37 mV. At 32 cycles it reads 36.99 mV, as before.
