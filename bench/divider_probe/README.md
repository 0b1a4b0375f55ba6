# Divider probe

`run.py` simulates the divider alone at one corner, clock frequency and divide ratio, and measures the fb edges.

```
python3 bench/divider_probe/run.py tt 4.5 18            # corner, GHz, N
python3 bench/divider_probe/run.py tt 4.5 18 2.15 12.3  # rst fall and stop time in ns
```

The clock comes from a pulse source with 20 ps edges through a 4-fin inverter, which stands in for the phase-generator buffer. rst, prog and swallow are driven through 100 Ω (times rscale), and fb is loaded with a 2-fin inverter for the PFD input. The deck sets `rshunt=1e10` because the dynamic nodes have no DC path and the operating point fails without it. The divider has its own supply source, so the power figure excludes the bench driver and load. Netlists must be built first (`make netlists`). The deck and waveforms go to `/work/runs/divider/`, `DIVIDER_CWIRE=0.3f` doubles the wire loads, and `DIVIDER_REUSE=1` measures the last waveforms again without simulating.

## Operation

The prescaler divides by 5 while mc is high and by 4 otherwise. Its second flip-flop output (q2) clocks a two-bit down counter, which is loaded with prog[1:0] when it reaches 1. The cycle of counter value c divides by 5 when c ≤ S, so one output period lasts 4P + S clock cycles. A count of 00 stands for 4, so prog = 100 gives P = 4 and prog2 is not used. P from 1 to 4 is supported.

The output flip-flop samples (c = 1) and not q1 on clk, so the fb rising edge follows a clk edge by one flip-flop delay and carries no counter delay. fb stays high for 2 clk cycles when S = 0 and 3 otherwise.

rst is sampled on clk. While the sampled reset is high, the prescaler sits in state 000 with q2 low and the counter is held at c = 2 by reset devices on its outputs, which meet no contention because the counter clock is low. The first fb rising edge follows the fourth clk rising edge after the one that samples rst low. The reset is synchronous, so clk must run for at least four cycles while rst is high.

## Results

Schematic, with 0.15 fF on every local net. Each run checks six or more fb periods.

| Corner | Clock (GHz) | N | Cycles per fb edge | fb delay from clk (ps) | Power (µW) |
|---|---|---|---|---|---|
| tt | 3.5 | 14, 18 | 14, 18 | 21.1 | 14.5, 14.8 |
| tt | 4.5 | 14 to 18 | N | 21.1 to 21.3 | 18.0 to 19.6 |
| tt | 5.0 | 14, 18 | 14, 18 | 21.1 | 20.6, 21.1 |
| tt | 7.0 | 18 | 18 | 21.1 | 29.4 |
| ss_hot | 3.5 | 18 | 18 | 28.5 | 13.7 |
| ss_hot | 5.0 | 14, 18 | 14, 18 | 28.5 | 19.0, 19.5 |
| ss_hot | 6.5 | 18 | 18 | 28.5 | 25.2 |
| ff_cold | 5.0 | 18 | 18 | 16.2 | 24.0 |
| ss_hot, wire loads doubled | 5.0 | 18 | 18 | 35.6 | 27.0 |
| tt | 10 | 18 | 18 | 21.1 | 41.9 |
| ss_hot | 8.0 | 18 | 18 | 28.5 | 30.8 |

At tt, 4.5 GHz and N = 18, rst fall times stepped in eight equal steps over one clock period all gave the first fb edge on the fifth clk rising edge after rst falls. A fall within about 15 ps after a clk edge is still sampled by that edge, because the internal clock lags the input by two inverters, and then the count is four.
