# Step policy bench

Made by `kupole bench --report reports/bench.md` at commit 6a75e56 with uncommitted changes on 2026-12-21, 3 cells at a time, each in a process of its own.

The bench gives the CPU seconds a table point of two step policies on the first table of each cell at the kit grid, through the same in-process ngspice: ours, and CharLib's documented one (a step of slew/8 with trtol=1), whose step is halved, to at most slew/512, until its worst delay and slew errors over the table are no larger than ours against references at a quarter of the smaller step. The ratio is a measured figure, which moves with the machine's load, not a gate; where CharLib does not reach our errors by slew/512 it is a lower bound. The fresh-process column is an `ngspice -b` process a point under our policy.

| cell | table | points | our CPU s a point | CharLib's step | CharLib's CPU s a point | ratio | fresh-process CPU s a point | ratio is |
|---|---|---|---|---|---|---|---|---|
| INVx8_ASAP7_75t_R | A-none-rise | 49 | 0.2294 | slew/128 | 1.3307 | 5.80 | 7.4555 | at an equal error |
| BUFx4_ASAP7_75t_R | A-none-rise | 49 | 0.4326 | slew/256 | 1.4702 | 3.40 | 18.2715 | at an equal error |
| NAND2x1p5_ASAP7_75t_R | A-B1-rise | 49 | 0.0886 | slew/256 | 1.1048 | 12.47 | 0.1719 | at an equal error |
| AOI22xp5_ASAP7_75t_R | A1-A21B10B20-rise | 49 | 0.1040 | slew/128 | 0.3589 | 3.45 | 5.0500 | at an equal error |
| XOR2xp5_ASAP7_75t_R | A-B1-rise | 49 | 0.1224 | slew/128 | 0.9030 | 7.38 | 7.2024 | at an equal error |
| MAJIxp5_ASAP7_75t_R | A-B0C1-rise | 49 | 0.1165 | slew/128 | 0.7793 | 6.69 | 0.2434 | at an equal error |

The driver model's forced sweep of the same table, at the kit's slews and every held level, and the transistor-level runs that the driver gate adds at the slew midpoints of that table (every side state of its timing group):

| cell | table | forced runs | slews | levels kept | CPU s of the sweep | CPU s a run | gate runs at slew midpoints |
|---|---|---|---|---|---|---|---|
| INVx8_ASAP7_75t_R | A-none-rise | 217 | 7 | 31 | 39.45 | 0.1818 | 42 |
| BUFx4_ASAP7_75t_R | A-none-rise | 223 | 7 | 31 | 74.25 | 0.3330 | 42 |
| NAND2x1p5_ASAP7_75t_R | A-B1-rise | 217 | 7 | 31 | 38.30 | 0.1765 | 42 |
| AOI22xp5_ASAP7_75t_R | A1-A21B10B20-rise | 217 | 7 | 31 | 29.19 | 0.1345 | 126 |
| XOR2xp5_ASAP7_75t_R | A-B1-rise | 217 | 7 | 31 | 41.68 | 0.1921 | 42 |
| MAJIxp5_ASAP7_75t_R | A-B0C1-rise | 217 | 7 | 31 | 34.90 | 0.1608 | 84 |
