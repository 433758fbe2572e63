_Written by scripts/mc500_report.py from `make mc500` at commit 7b0516c: 500 samples at tt, seed 0, signoff 1.6c._

# tia3 under mismatch

We ran the mismatch rows of signoff/tia.toml on the extracted tia3 over 500 samples at the tt corner (1.2 V, 27 C), rather than the 40 that sign-off uses, to see how much room each row keeps. Each sample is one run of benches/op.sp and one of benches/ac.sp under its own fixed ngspice seed (1 to 500), and the whole run took 407 s on 2 cores.

## Rows judged on every sample

A sample holds when its value lies within the limit, the limit itself included. The worst sample is the one nearest to a limit, or farthest past it.

| Row | Figure | Limit | Holding | Yield | Worst sample |
|---|---|---|---|---|---|
| transimpedance_mismatch | ac.zt_1mhz | 15 to 28 kohm | 500 of 500 | 100.0 % | 24.27 kohm (sample 223) |
| supply_current_mismatch | op.idd | at most 800 uA | 500 of 500 | 100.0 % | 253.3 uA (sample 252) |

## Rows judged on the spread

The sigma is taken over all samples, with n - 1 in the denominator as signoff does.

| Row | Figure | Limit | Sigma | Verdict | Farthest from the mean |
|---|---|---|---|---|---|
| output_dc_spread (stretch) | op.vout_dc | sigma at most 10 mV | 3.14 mV | met | 700.9 mV (sample 474) |

## Spread of the figures

| Figure | Unit | Mean | Standard deviation | Least | Greatest |
|---|---|---|---|---|---|
| ac.zt_1mhz | kohm | 21.74 | 0.8741 | 19.32 | 24.27 |
| op.vout_dc | mV | 690.3 | 3.14 | 681.8 | 700.9 |
