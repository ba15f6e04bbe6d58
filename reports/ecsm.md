# ECSM report

Made by `kupole check ecsm --config signoff/kupole.toml --report reports/ecsm.md --figures build/reports` at commit 6a75e56 with uncommitted changes. Playback errors are the delay and slew that ngspice measures on the ECSM waveform interpolated from the written file at each unseen point of tests/cases/unseen.toml, against the transistor-level cell at that point (its slowest side state); the bound is 5% or 2 ps. Interpolation errors are the delay and slew of the waveform interpolated at each grid-cell centre against the cell run there; their share is 1% or 0.4 ps. Errors are signed, (model - ngspice) / ngspice; the table gives at each the error of greatest share of its bound, so a delay near zero within the 2 ps floor may show a large percentage, and the histograms count such a point beyond 5%. The crossing column is the crossing of greatest share of its bound at any point: its fraction, its time error against the cell's crossing time from the input's threshold, and that error as a voltage at the rate the cell passes the fraction; from 0.1 to 0.9 of the swing the bound is 5% or 2 ps, and beyond, 5% or 2 ps in time or 10 mV, whichever is looser. The tail column is the largest error of the first time constant beyond the last fraction, which the interpolated holding resistance sets.


## INVx8

| flavour | unseen points | worst delay | worst slew | worst crossing | worst tail | centres | worst delay at centres | worst slew at centres | centres missing the share | state |
|---|---|---|---|---|---|---|---|---|---|---|
| R | 18 | -1.58% (-0.870 ps) | -1.56% (-0.568 ps) | 0.98 -0.931 ps of 33.350 ps (-4.3 mV) | -85.47% | 144 | -1.98% (-1.419 ps) | -2.15% (-0.714 ps) | 50 | written |
| L | 18 | -1.76% (-0.537 ps) | -0.96% (-0.555 ps) | 0.1 -1.547 ps of 53.627 ps (-2.5 mV) | -88.18% | 144 | -2.02% (-0.887 ps) | -1.31% (-0.978 ps) | 33 | written |
| SL | 18 | -2.25% (-0.528 ps) | +1.57% (+0.955 ps) | 0.1 -1.276 ps of 35.634 ps (-1.9 mV) | -90.57% | 128 | -1.95% (-1.008 ps) | +1.95% (+1.119 ps) | 39 | written |

Worst flavour, by the error's share of its bound, in playback: R; in interpolation: L.

```
INVx8 R, playback error at unseen points (36)
        < -5% |                                          0
    -5 to -2% | ##############                           4
    -2 to -1% | ######################################## 12
  -1 to -0.5% | #######                                  2
   -0.5 to 0% | ####################                     6
   0 to +0.5% | ##############################           9
  +0.5 to +1% |                                          0
    +1 to +2% | ####                                     1
    +2 to +5% | #######                                  2
       >= +5% |                                          0
INVx8 R, interpolation error at centres (288)
        < -5% |                                          0
    -5 to -2% | #####################                    43
    -2 to -1% | ######################################## 85
  -1 to -0.5% | ########                                 16
   -0.5 to 0% | ################################         67
   0 to +0.5% | ##################                       38
  +0.5 to +1% | #############                            26
    +1 to +2% | #####                                    10
    +2 to +5% | ##                                       3
       >= +5% |                                          0
INVx8 L, playback error at unseen points (36)
        < -5% |                                          0
    -5 to -2% |                                          0
    -2 to -1% | ######################                   7
  -1 to -0.5% | ######################################## 13
   -0.5 to 0% | ######################                   7
   0 to +0.5% | #########################                8
  +0.5 to +1% | ####                                     1
    +1 to +2% |                                          0
    +2 to +5% |                                          0
       >= +5% |                                          0
INVx8 L, interpolation error at centres (288)
        < -5% | #                                        2
    -5 to -2% | ################                         32
    -2 to -1% | ######################################## 80
  -1 to -0.5% | #######################                  46
   -0.5 to 0% | #########################                49
   0 to +0.5% | ##########################               52
  +0.5 to +1% | ############                             24
    +1 to +2% | ##                                       3
    +2 to +5% |                                          0
       >= +5% |                                          0
INVx8 SL, playback error at unseen points (36)
        < -5% | #######                                  2
    -5 to -2% | #######                                  2
    -2 to -1% | ####################                     6
  -1 to -0.5% | #################                        5
   -0.5 to 0% | ########################                 7
   0 to +0.5% | ######################################## 12
  +0.5 to +1% |                                          0
    +1 to +2% | #######                                  2
    +2 to +5% |                                          0
       >= +5% |                                          0
INVx8 SL, interpolation error at centres (256)
        < -5% | #####                                    9
    -5 to -2% | #############                            24
    -2 to -1% | ##########################               49
  -1 to -0.5% | ####################                     38
   -0.5 to 0% | #################                        31
   0 to +0.5% | ######################################## 76
  +0.5 to +1% | ############                             22
    +1 to +2% | ####                                     6
    +2 to +5% | #                                        1
       >= +5% |                                          0
```

## BUFx4

| flavour | unseen points | worst delay | worst slew | worst crossing | worst tail | centres | worst delay at centres | worst slew at centres | centres missing the share | state |
|---|---|---|---|---|---|---|---|---|---|---|
| R | 18 | -1.84% (-0.702 ps) | -1.53% (-0.321 ps) | 0.02 -1.149 ps of 64.932 ps (-6.4 mV) | -93.60% | 84 | -2.06% (-1.486 ps) | -1.83% (-0.348 ps) | 19 | written |
| L | 18 | -1.09% (-0.638 ps) | +0.42% (+0.329 ps) | 0.05 -0.895 ps of 47.475 ps (-4.2 mV) | -91.40% | 84 | -1.78% (-0.874 ps) | +0.52% (+0.301 ps) | 22 | written |
| SL | 18 | -1.31% (-0.564 ps) | +2.83% (+0.274 ps) | 0.1 -0.791 ps of 55.316 ps (-2.4 mV) | -93.55% | 84 | -1.86% (-0.696 ps) | +2.79% (+0.271 ps) | 15 | written |

Worst flavour, by the error's share of its bound, in playback: R; in interpolation: R.

```
BUFx4 R, playback error at unseen points (36)
        < -5% |                                          0
    -5 to -2% |                                          0
    -2 to -1% | ######################################## 14
  -1 to -0.5% | ##################                       6
   -0.5 to 0% | #########                                3
   0 to +0.5% | #############################            10
  +0.5 to +1% | ###                                      1
    +1 to +2% | ###                                      1
    +2 to +5% | ###                                      1
       >= +5% |                                          0
BUFx4 R, interpolation error at centres (168)
        < -5% |                                          0
    -5 to -2% | ##                                       2
    -2 to -1% | ####################                     28
  -1 to -0.5% | ###############                          21
   -0.5 to 0% | ######################################## 57
   0 to +0.5% | #######################################  55
  +0.5 to +1% | ##                                       2
    +1 to +2% | ###                                      3
    +2 to +5% |                                          0
       >= +5% |                                          0
BUFx4 L, playback error at unseen points (36)
        < -5% |                                          0
    -5 to -2% |                                          0
    -2 to -1% | ###                                      1
  -1 to -0.5% | ########################                 9
   -0.5 to 0% | ######################                   8
   0 to +0.5% | ######################################## 15
  +0.5 to +1% | ###                                      1
    +1 to +2% | ######                                   2
    +2 to +5% |                                          0
       >= +5% |                                          0
BUFx4 L, interpolation error at centres (168)
        < -5% |                                          0
    -5 to -2% |                                          0
    -2 to -1% | ################                         22
  -1 to -0.5% | ##################                       25
   -0.5 to 0% | ######################################## 58
   0 to +0.5% | #######################################  56
  +0.5 to +1% | ####                                     5
    +1 to +2% | ##                                       2
    +2 to +5% |                                          0
       >= +5% |                                          0
BUFx4 SL, playback error at unseen points (36)
        < -5% |                                          0
    -5 to -2% |                                          0
    -2 to -1% | ###################                      5
  -1 to -0.5% | ###################                      5
   -0.5 to 0% | #####################################    10
   0 to +0.5% | ######################################## 11
  +0.5 to +1% |                                          0
    +1 to +2% | ###########                              3
    +2 to +5% | ########                                 2
       >= +5% |                                          0
BUFx4 SL, interpolation error at centres (168)
        < -5% |                                          0
    -5 to -2% |                                          0
    -2 to -1% | ############                             20
  -1 to -0.5% | ############                             19
   -0.5 to 0% | ############################             46
   0 to +0.5% | ######################################## 68
  +0.5 to +1% | #####                                    7
    +1 to +2% | ####                                     6
    +2 to +5% | ##                                       2
       >= +5% |                                          0
```

## NAND2x1p5

| flavour | unseen points | worst delay | worst slew | worst crossing | worst tail | centres | worst delay at centres | worst slew at centres | centres missing the share | state |
|---|---|---|---|---|---|---|---|---|---|---|
| R | 36 | -1.75% (-1.302 ps) | -1.37% (-1.405 ps) | 0.98 -2.251 ps of 42.155 ps (-6.5 mV) | -97.97% | 224 | -1.94% (-1.285 ps) | -1.52% (-0.976 ps) | 62 | written |
| L | 36 | -1.91% (-2.342 ps) | -1.09% (-0.325 ps) | 0.1 -1.300 ps of 32.810 ps (-2.5 mV) | -98.42% | 224 | -2.03% (-1.410 ps) | -1.34% (-1.064 ps) | 54 | written |
| SL | 36 | -2.23% (-0.884 ps) | +0.76% (+0.379 ps) | 0.1 -1.032 ps of 9.057 ps (-1.7 mV) | -98.09% | 224 | -2.38% (-0.908 ps) | -6.21% (-0.523 ps) | 40 | written |

Worst flavour, by the error's share of its bound, in playback: SL; in interpolation: SL.

```
NAND2x1p5 R, playback error at unseen points (72)
        < -5% |                                          0
    -5 to -2% | ##                                       1
    -2 to -1% | ######################################## 38
  -1 to -0.5% | #########                                8
   -0.5 to 0% | ###########                              10
   0 to +0.5% | ##############                           13
  +0.5 to +1% | ###                                      2
    +1 to +2% |                                          0
    +2 to +5% |                                          0
       >= +5% |                                          0
NAND2x1p5 R, interpolation error at centres (448)
        < -5% |                                          0
    -5 to -2% | ####                                     10
    -2 to -1% | ######################################## 118
  -1 to -0.5% | ############################             82
   -0.5 to 0% | #####################################    108
   0 to +0.5% | ######################                   63
  +0.5 to +1% | ################                         46
    +1 to +2% | #######                                  20
    +2 to +5% | #                                        1
       >= +5% |                                          0
NAND2x1p5 L, playback error at unseen points (72)
        < -5% |                                          0
    -5 to -2% | ##                                       1
    -2 to -1% | ###################################      18
  -1 to -0.5% | ##################                       9
   -0.5 to 0% | #################################        17
   0 to +0.5% | ######################################## 21
  +0.5 to +1% | ##########                               5
    +1 to +2% | ##                                       1
    +2 to +5% |                                          0
       >= +5% |                                          0
NAND2x1p5 L, interpolation error at centres (448)
        < -5% | #                                        1
    -5 to -2% | ##########                               25
    -2 to -1% | ######################################## 110
  -1 to -0.5% | ###########################              74
   -0.5 to 0% | ######################################   104
   0 to +0.5% | ##############################           81
  +0.5 to +1% | ##################                       48
    +1 to +2% | ##                                       5
    +2 to +5% |                                          0
       >= +5% |                                          0
NAND2x1p5 SL, playback error at unseen points (72)
        < -5% | ##                                       1
    -5 to -2% | #######                                  4
    -2 to -1% | ###############                          9
  -1 to -0.5% | ###############                          9
   -0.5 to 0% | #############################            17
   0 to +0.5% | ######################################## 24
  +0.5 to +1% | ##############                           8
    +1 to +2% |                                          0
    +2 to +5% |                                          0
       >= +5% |                                          0
NAND2x1p5 SL, interpolation error at centres (448)
        < -5% | ###                                      7
    -5 to -2% | #############                            36
    -2 to -1% | ########################                 67
  -1 to -0.5% | ########################                 66
   -0.5 to 0% | ######################################## 114
   0 to +0.5% | #####################################    103
  +0.5 to +1% | ##################                       51
    +1 to +2% | ##                                       4
    +2 to +5% |                                          0
       >= +5% |                                          0
```

## AOI22xp5

| flavour | unseen points | worst delay | worst slew | worst crossing | worst tail | centres | worst delay at centres | worst slew at centres | centres missing the share | state |
|---|---|---|---|---|---|---|---|---|---|---|
| R | 72 | -1.52% (-1.373 ps) | -1.04% (-1.278 ps) | 0.1 -1.703 ps of 77.525 ps (-2.9 mV) | -94.08% | 384 | -1.76% (-1.444 ps) | -1.91% (-0.529 ps) | 81 | written |
| L | 72 | -1.66% (-0.727 ps) | -3.72% (-2.153 ps) | 0.1 -1.278 ps of 35.885 ps (-2.5 mV) | -94.09% | 384 | -1.82% (-1.632 ps) | +3.65% (+1.744 ps) | 67 | written |
| SL | 72 | -1.34% (-1.665 ps) | -3.45% (-1.304 ps) | 0.1 -1.393 ps of 42.645 ps (-2.0 mV) | -94.96% | 336 | -2.04% (-0.815 ps) | +3.25% (+1.119 ps) | 60 | written |

Worst flavour, by the error's share of its bound, in playback: L; in interpolation: L.

```
AOI22xp5 R, playback error at unseen points (144)
        < -5% |                                          0
    -5 to -2% |                                          0
    -2 to -1% | ##############                           15
  -1 to -0.5% | #########################                26
   -0.5 to 0% | ######################################   40
   0 to +0.5% | ######################################## 43
  +0.5 to +1% | ###################                      20
    +1 to +2% |                                          0
    +2 to +5% |                                          0
       >= +5% |                                          0
AOI22xp5 R, interpolation error at centres (768)
        < -5% |                                          0
    -5 to -2% | #                                        1
    -2 to -1% | ##################                       115
  -1 to -0.5% | ######################                   138
   -0.5 to 0% | ######################################## 257
   0 to +0.5% | ############################             174
  +0.5 to +1% | #############                            79
    +1 to +2% | #                                        4
    +2 to +5% |                                          0
       >= +5% |                                          0
AOI22xp5 L, playback error at unseen points (144)
        < -5% |                                          0
    -5 to -2% | #                                        1
    -2 to -1% | ########                                 12
  -1 to -0.5% | ######################                   33
   -0.5 to 0% | ######################################## 61
   0 to +0.5% | #####################                    31
  +0.5 to +1% | #                                        1
    +1 to +2% | ###                                      4
    +2 to +5% | #                                        1
       >= +5% |                                          0
AOI22xp5 L, interpolation error at centres (768)
        < -5% |                                          0
    -5 to -2% | #                                        4
    -2 to -1% | ##################                       106
  -1 to -0.5% | #########################                147
   -0.5 to 0% | ######################################## 238
   0 to +0.5% | ##################################       201
  +0.5 to +1% | ############                             67
    +1 to +2% | #                                        2
    +2 to +5% | #                                        3
       >= +5% |                                          0
AOI22xp5 SL, playback error at unseen points (144)
        < -5% |                                          0
    -5 to -2% | ####                                     4
    -2 to -1% | #######################                  25
  -1 to -0.5% | ###########################              30
   -0.5 to 0% | ######################################## 45
   0 to +0.5% | ################################         36
  +0.5 to +1% | ###                                      3
    +1 to +2% |                                          0
    +2 to +5% | #                                        1
       >= +5% |                                          0
AOI22xp5 SL, interpolation error at centres (672)
        < -5% |                                          0
    -5 to -2% | ####                                     17
    -2 to -1% | ##################                       97
  -1 to -0.5% | ###############                          79
   -0.5 to 0% | ##############################           162
   0 to +0.5% | ######################################## 219
  +0.5 to +1% | #################                        89
    +1 to +2% | ##                                       6
    +2 to +5% | #                                        3
       >= +5% |                                          0
```

## XOR2xp5

| flavour | unseen points | worst delay | worst slew | worst crossing | worst tail | centres | worst delay at centres | worst slew at centres | centres missing the share | state |
|---|---|---|---|---|---|---|---|---|---|---|
| R | 72 | -1.36% (-0.821 ps) | -0.84% (-0.559 ps) | 0.02 -12.352 ps of 17.962 ps (-464.7 mV) | -94.95% | 392 | -2.35% (-1.150 ps) | -1.44% (-0.588 ps) | 64 | left out: playback misses 5% or 2 ps |
| L | 72 | -1.41% (-0.763 ps) | +0.71% (+0.328 ps) | 0.1 -0.997 ps of 38.322 ps (-1.8 mV) | -95.62% | 392 | -2.45% (-1.250 ps) | -1.02% (-0.521 ps) | 32 | written |
| SL | 72 | -1.31% (-1.615 ps) | +0.68% (+0.305 ps) | 0.02 -3.606 ps of 7.673 ps (-177.8 mV) | +97.44% | 392 | -2.09% (-0.861 ps) | +0.96% (+0.976 ps) | 26 | left out: playback misses 5% or 2 ps |

Worst flavour, by the error's share of its bound, in playback: L; in interpolation: L.

```
XOR2xp5 R, playback error at unseen points (144)
        < -5% |                                          0
    -5 to -2% |                                          0
    -2 to -1% | ########                                 11
  -1 to -0.5% | ############                             17
   -0.5 to 0% | ######################################## 57
   0 to +0.5% | #################################        46
  +0.5 to +1% | ########                                 10
    +1 to +2% | ###                                      3
    +2 to +5% |                                          0
       >= +5% |                                          0
XOR2xp5 R, interpolation error at centres (784)
        < -5% |                                          0
    -5 to -2% | #                                        3
    -2 to -1% | #############                            90
  -1 to -0.5% | ################                         113
   -0.5 to 0% | ######################################## 298
   0 to +0.5% | ##############################           223
  +0.5 to +1% | #######                                  50
    +1 to +2% | #                                        7
    +2 to +5% |                                          0
       >= +5% |                                          0
XOR2xp5 L, playback error at unseen points (144)
        < -5% |                                          0
    -5 to -2% |                                          0
    -2 to -1% | ######                                   9
  -1 to -0.5% | ##############                           23
   -0.5 to 0% | ######################################## 69
   0 to +0.5% | #######################                  38
  +0.5 to +1% | ###                                      4
    +1 to +2% | #                                        1
    +2 to +5% |                                          0
       >= +5% |                                          0
XOR2xp5 L, interpolation error at centres (784)
        < -5% |                                          0
    -5 to -2% | #                                        6
    -2 to -1% | ##########                               74
  -1 to -0.5% | ################                         119
   -0.5 to 0% | ######################################## 316
   0 to +0.5% | #############################            229
  +0.5 to +1% | #####                                    36
    +1 to +2% | #                                        4
    +2 to +5% |                                          0
       >= +5% |                                          0
XOR2xp5 SL, playback error at unseen points (144)
        < -5% |                                          0
    -5 to -2% | #                                        1
    -2 to -1% | #######                                  9
  -1 to -0.5% | ###############                          19
   -0.5 to 0% | ######################################## 54
   0 to +0.5% | ######################################   51
  +0.5 to +1% | ########                                 10
    +1 to +2% |                                          0
    +2 to +5% |                                          0
       >= +5% |                                          0
XOR2xp5 SL, interpolation error at centres (784)
        < -5% |                                          0
    -5 to -2% | #                                        5
    -2 to -1% | ###########                              76
  -1 to -0.5% | ############                             82
   -0.5 to 0% | ######################################## 280
   0 to +0.5% | ######################################## 285
  +0.5 to +1% | ########                                 53
    +1 to +2% | #                                        3
    +2 to +5% |                                          0
       >= +5% |                                          0
```

## MAJIxp5

| flavour | unseen points | worst delay | worst slew | worst crossing | worst tail | centres | worst delay at centres | worst slew at centres | centres missing the share | state |
|---|---|---|---|---|---|---|---|---|---|---|
| R | 54 | -1.52% (-2.051 ps) | -2.76% (-1.236 ps) | 0.02 +2.947 ps of -5.889 ps (+7.7 mV) | -98.12% | 252 | -2.41% (-1.179 ps) | -4.36% (-1.996 ps) | 82 | written |
| L | 54 | -1.36% (-2.052 ps) | +5.16% (+0.823 ps) | 0.1 -1.254 ps of 38.189 ps (-2.6 mV) | -97.85% | 288 | -1.80% (-1.640 ps) | +4.15% (+1.046 ps) | 65 | written |
| SL | 54 | -2.27% (-0.811 ps) | +1.37% (+0.307 ps) | 0.1 -1.208 ps of 30.390 ps (-2.0 mV) | -98.27% | 252 | -2.40% (-0.986 ps) | -2.53% (-0.962 ps) | 52 | written |

Worst flavour, by the error's share of its bound, in playback: R; in interpolation: R.

```
MAJIxp5 R, playback error at unseen points (108)
        < -5% |                                          0
    -5 to -2% | ###                                      2
    -2 to -1% | #############################            23
  -1 to -0.5% | ####################                     16
   -0.5 to 0% | ######################################## 32
   0 to +0.5% | #############################            23
  +0.5 to +1% | ##############                           11
    +1 to +2% |                                          0
    +2 to +5% | ##                                       1
       >= +5% |                                          0
MAJIxp5 R, interpolation error at centres (504)
        < -5% |                                          0
    -5 to -2% | ###                                      12
    -2 to -1% | #######################                  92
  -1 to -0.5% | ###############                          58
   -0.5 to 0% | ######################################## 162
   0 to +0.5% | ##########################               103
  +0.5 to +1% | ###############                          57
    +1 to +2% | #####                                    18
    +2 to +5% | #                                        2
       >= +5% |                                          0
MAJIxp5 L, playback error at unseen points (108)
        < -5% |                                          0
    -5 to -2% |                                          0
    -2 to -1% | ###########                              11
  -1 to -0.5% | ##############                           14
   -0.5 to 0% | ##################################       34
   0 to +0.5% | ######################################## 41
  +0.5 to +1% | ######                                   6
    +1 to +2% | #                                        1
    +2 to +5% |                                          0
       >= +5% | #                                        1
MAJIxp5 L, interpolation error at centres (576)
        < -5% |                                          0
    -5 to -2% | #                                        3
    -2 to -1% | ####################                     82
  -1 to -0.5% | ###########################              112
   -0.5 to 0% | ######################################## 166
   0 to +0.5% | ###################################      144
  +0.5 to +1% | ##############                           56
    +1 to +2% | ###                                      9
    +2 to +5% | #                                        4
       >= +5% |                                          0
MAJIxp5 SL, playback error at unseen points (108)
        < -5% |                                          0
    -5 to -2% | ##                                       1
    -2 to -1% | ###############                          13
  -1 to -0.5% | #################                        15
   -0.5 to 0% | ###################################      31
   0 to +0.5% | ######################################## 36
  +0.5 to +1% | #############                            11
    +1 to +2% | ##                                       1
    +2 to +5% |                                          0
       >= +5% |                                          0
MAJIxp5 SL, interpolation error at centres (504)
        < -5% |                                          0
    -5 to -2% | ###                                      10
    -2 to -1% | ######################                   76
  -1 to -0.5% | ####################                     69
   -0.5 to 0% | ######################################## 139
   0 to +0.5% | #####################################    127
  +0.5 to +1% | #####################                    71
    +1 to +2% | ###                                      10
    +2 to +5% | #                                        2
       >= +5% |                                          0
```
