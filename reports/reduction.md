# Reduced models

Written by `kupole check nets --reduction-report reports/reduction.md` at commit f69cf36.

Each sink's transfer is reduced by pole clustering and a Pade numerator (the book's Chapter 1): the k - 1 most dominant poles kept, the rest in one tail cluster, the numerator by equation 1.12 from timing moments. The order is the least k from 1 to 8 whose response to the net's ramp is within 0.5% of delay, 0.5% of 10-90% slew and 10 mV of overshoot and undershoot of the exact pole-residue response; the orders with the numerator of equation 1.13 and with the book's equal split are given beside it (none: no order meets the bounds). The metrics are those of Table 1.2 on the unit step response: 50% delay, 10-90% rise, 2% settling, overshoot above the final value, the -3 dB bandwidth and the integral square error (ISE) of the reduced step response, each of the exact response and then the reduced model's error, at the chosen order or, where none meets the bounds, at the closest.

## The Chapter 1 example

Equation 1.6 with the denominator (s+1)(s+2)…(s+8) (the fixture says why), reduced to order 2 by the book's equal split. Our centres are -1.0186 and -4.5606; the numerators are 14.3553 s + 4.6452 and 18.0000 s + 4.6452 (equations 1.14 and 1.15 print 14.3557 s + 4.6454 and 18 s + 4.6454 from centres rounded to four decimals).

| figure | original, book | original, ours | timing moments, book | timing moments, ours | with Markov, book | with Markov, ours |
|---|---|---|---|---|---|---|
| rise time (s) | 0.0569 | 0.05693 | 0.0692 | 0.069226 | 0.0525 | 0.052617 |
| peak time (s) | 0.449 | 0.45345 | 0.5049 | 0.51037 | 0.4847 | 0.48927 |
| settling time (s) | 4.8201 | 5.0063 | 4.5992 | 4.8393 | 4.5781 | 5.1499 |
| bandwidth (rad/s) | 24.3644 | 24.364 | 19.7336 | 19.733 | 24.9933 | 24.993 |
| ISE | — | — | 0.299 | 0.0095417 | 0.0094 | 0.29905 |

Our bandwidth is the frequency 3 dB below the DC gain; in rad/s it reproduces the book's figures, which the table labels Hz. Settling is the last exit from a band of 2% of the final value; the book's settling times are not reproduced by that definition or by 2% of the peak. Our integral square errors are the book's two figures in the other order: the model of equation 1.12 is the closer one. Rise is 10-90% of the final value.

## RLC T-trees on the book's Table 2.1

| net | sink | order (1.12, 1.13, equal split) | delay (ps) | rise (ps) | settling (ps) | overshoot | bandwidth (GHz) | ISE (V² ps) |
|---|---|---|---|---|---|---|---|---|
| ttree_rlc_book_in0p2cm | snk1 | none, none, none | 73.56 (+30.119%) | 117.3 (+7.582%) | 666.3 (-43.833%) | 13.81% (5.03%) | 2.664 (+1.653%) | 5.68 |
| ttree_rlc_book_in0p2cm | snk2 | none, none, none | 91.91 (-18.475%) | 79.1 (+74.259%) | 639 (-40.532%) | 19.55% (11.11%) | 5.446 (-31.573%) | 12.6 |
| ttree_rlc_book_in0p3cm | snk1 | none, none, none | 91.36 (+23.982%) | 120 (+18.078%) | 592 (-23.334%) | 12.83% (5.31%) | 2.33 (+1.744%) | 5.07 |
| ttree_rlc_book_in0p3cm | snk2 | none, none, none | 109.5 (-15.736%) | 82.31 (+102.002%) | 682.8 (-33.307%) | 12.83% (10.06%) | 3.217 (-9.746%) | 11.5 |
| ttree_rlc_book_in0p4cm | snk1 | none, none, none | 109.4 (+12.562%) | 126.9 (+31.790%) | 696 (-22.780%) | 13.10% (7.10%) | 2.043 (+0.069%) | 2.68 |
| ttree_rlc_book_in0p4cm | snk2 | none, none, none | 127.4 (+13.912%) | 84.57 (+11.941%) | 615 (+12.398%) | 12.86% (11.07%) | 2.514 (+0.275%) | 2.49 |
| ttree_rlc_book_in0p5cm | snk1 | none, none, none | 127.7 (+15.655%) | 163.3 (+13.633%) | 703 (-19.508%) | 9.08% (5.53%) | 1.8 (+0.051%) | 3.12 |
| ttree_rlc_book_in0p5cm | snk2 | none, none, none | 145.7 (+10.034%) | 87.35 (+122.962%) | 701.7 (-9.609%) | 12.80% (8.66%) | 2.102 (-0.599%) | 2.38 |
| ttree_rlc_book_in0p6cm | snk1 | none, none, none | 146.1 (+18.324%) | 175.3 (+18.684%) | 738.7 (-18.454%) | 8.46% (4.12%) | 1.592 (+0.035%) | 3.44 |
| ttree_rlc_book_in0p6cm | snk2 | none, none, none | 164.2 (+13.136%) | 90.79 (+153.242%) | 680.1 (-0.612%) | 10.82% (9.99%) | 1.799 (+0.021%) | 2.09 |
| ttree_rlc_book_in1cm | snk1 | none, none, none | 222.3 (+19.845%) | 342.2 (+3.769%) | 704.9 (-5.032%) | 1.08% (0.48%) | 0.9871 (+0.002%) | 2.72 |
| ttree_rlc_book_in1cm | snk2 | none, none, none | 241.2 (+8.305%) | 283.4 (+13.761%) | 793.1 (-19.011%) | 1.46% (0.87%) | 1.043 (-0.004%) | 1.28 |

## RC T-trees on the book's Table 2.1

| net | sink | order (1.12, 1.13, equal split) | delay (ps) | rise (ps) | settling (ps) | overshoot | bandwidth (GHz) | ISE (V² ps) |
|---|---|---|---|---|---|---|---|---|
| ttree_rc_book_in0p2cm | snk1 | 2, 3, 2 | 65.51 (+0.395%) | 198.5 (+0.516%) | 357.3 (+0.073%) | 0.00% (0.00%) | 1.756 (-0.524%) | 0.00292 |
| ttree_rc_book_in0p2cm | snk2 | 2, 3, 3 | 70.79 (+0.014%) | 199.6 (+0.036%) | 362.5 (+0.003%) | 0.00% (0.00%) | 1.746 (-0.017%) | 3.41e-05 |
| ttree_rc_book_in0p3cm | snk1 | 2, 3, 2 | 81.53 (+0.253%) | 240.9 (+0.309%) | 434.9 (+0.047%) | 0.00% (0.00%) | 1.447 (-0.350%) | 0.00157 |
| ttree_rc_book_in0p3cm | snk2 | 2, 3, 3 | 86.76 (-0.115%) | 241.7 (-0.044%) | 440.1 (-0.023%) | 0.00% (0.00%) | 1.441 (+0.183%) | 0.00056 |
| ttree_rc_book_in0p4cm | snk1 | 2, 3, 2 | 98.82 (+0.129%) | 285.6 (+0.163%) | 517.2 (+0.025%) | 0.00% (0.00%) | 1.22 (-0.183%) | 0.000524 |
| ttree_rc_book_in0p4cm | snk2 | 2, 3, 3 | 104 (-0.200%) | 286.2 (-0.086%) | 522.4 (-0.040%) | 0.00% (0.00%) | 1.217 (+0.323%) | 0.0018 |
| ttree_rc_book_in0p5cm | snk1 | 2, 3, 3 | 117.4 (+0.052%) | 332.9 (+0.086%) | 604.5 (+0.010%) | 0.00% (0.00%) | 1.047 (-0.073%) | 0.00017 |
| ttree_rc_book_in0p5cm | snk2 | 2, 3, 3 | 122.5 (-0.230%) | 333.4 (-0.098%) | 609.6 (-0.046%) | 0.00% (0.00%) | 1.044 (+0.376%) | 0.0027 |
| ttree_rc_book_in0p6cm | snk1 | 2, 3, 3 | 137.2 (-0.003%) | 382.8 (+0.038%) | 696.7 (-0.001%) | 0.00% (0.00%) | 0.9101 (+0.010%) | 0.000145 |
| ttree_rc_book_in0p6cm | snk2 | 2, 3, 3 | 142.3 (-0.245%) | 383.2 (-0.106%) | 701.8 (-0.050%) | 0.00% (0.00%) | 0.9087 (+0.407%) | 0.00346 |
| ttree_rc_book_in1cm | snk1 | 2, 3, none | 228.7 (-0.160%) | 609.3 (-0.073%) | 1117 (-0.033%) | 0.00% (0.00%) | 0.5715 (+0.269%) | 0.00234 |
| ttree_rc_book_in1cm | snk2 | 2, 3, none | 233.8 (-0.312%) | 609.5 (-0.147%) | 1122 (-0.065%) | 0.00% (0.00%) | 0.5712 (+0.540%) | 0.0082 |

## RC lines on asap7 layers

| net | sink | order (1.12, 1.13, equal split) | delay (ps) | rise (ps) | settling (ps) | overshoot | bandwidth (GHz) | ISE (V² ps) |
|---|---|---|---|---|---|---|---|---|
| line_rc_m2_2um_n1 | snk1 | 2, 2, 2 | 20.68 (+0.000%) | 65.5 (+0.000%) | 116.6 (+0.000%) | 0.00% (0.00%) | 5.326 (+0.000%) | 6.16e-21 |
| line_rc_m2_5um_n2 | snk1 | 2, 3, 2 | 0.6654 (-0.059%) | 1.931 (-0.033%) | 3.491 (-0.011%) | 0.00% (0.00%) | 180.4 (+0.088%) | 1.06e-06 |
| line_rc_m2_20um_n4 | snk1 | 2, 3, 5 | 3.667 (-0.312%) | 9.599 (-0.207%) | 17.63 (-0.065%) | 0.00% (0.00%) | 36.26 (+0.526%) | 0.000104 |
| line_rc_m2_50um_n10 | snk1 | 2, 3, none | 15.62 (-0.487%) | 38.98 (-0.276%) | 72.18 (-0.106%) | 0.00% (0.00%) | 8.929 (+0.887%) | 0.00109 |
| line_rc_m2_200um_n20 | snk1 | 3, 3, none | 214.6 (-0.005%) | 531.6 (-0.035%) | 985.9 (-0.001%) | 0.00% (0.00%) | 0.6547 (+0.000%) | 0.000304 |
| line_rc_m2_1000um_n50 | snk1 | 3, 3, none | 3477 (-0.011%) | 8281 (-0.078%) | 1.547e+04 (-0.003%) | 0.00% (0.00%) | 0.04202 (+0.001%) | 0.0202 |
| line_rc_m4_20um_n5 | snk1 | 2, 3, 6 | 3.225 (-0.093%) | 9.04 (-0.045%) | 16.44 (-0.018%) | 0.00% (0.00%) | 38.53 (+0.145%) | 1.23e-05 |
| line_rc_m4_100um_n10 | snk1 | 2, 3, none | 110.3 (-0.036%) | 322.9 (-0.006%) | 583.1 (-0.007%) | 0.00% (0.00%) | 1.079 (+0.054%) | 0.000111 |
| line_rc_m4_200um_n20 | snk1 | 3, 3, none | 89.35 (-0.007%) | 217.5 (-0.048%) | 404.6 (-0.002%) | 0.00% (0.00%) | 1.6 (+0.001%) | 0.000198 |
| line_rc_m4_300um_n30 | snk1 | 2, 3, none | 248.5 (-0.457%) | 624.8 (-0.241%) | 1156 (-0.099%) | 0.00% (0.00%) | 0.5571 (+0.827%) | 0.0162 |
| line_rc_m4_1000um_n50 | snk1 | 3, 3, none | 1839 (-0.009%) | 4420 (-0.064%) | 8242 (-0.002%) | 0.00% (0.00%) | 0.07872 (+0.001%) | 0.00721 |
| line_rc_m6_50um_n5 | snk1 | 2, 3, 6 | 5.924 (-0.231%) | 15.88 (-0.121%) | 29.09 (-0.047%) | 0.00% (0.00%) | 21.92 (+0.381%) | 0.000114 |
| line_rc_m6_500um_n25 | snk1 | 3, 3, none | 278.7 (-0.008%) | 673.8 (-0.056%) | 1255 (-0.002%) | 0.00% (0.00%) | 0.5165 (+0.001%) | 0.000831 |
| line_rc_m6_1000um_n50 | snk1 | 3, 3, none | 1310 (-0.005%) | 3252 (-0.035%) | 6030 (-0.001%) | 0.00% (0.00%) | 0.107 (+0.000%) | 0.00188 |

## RC T-trees on asap7 layers

| net | sink | order (1.12, 1.13, equal split) | delay (ps) | rise (ps) | settling (ps) | overshoot | bandwidth (GHz) | ISE (V² ps) |
|---|---|---|---|---|---|---|---|---|
| ttree_rc_m2_10x4x6um_n2 | snk1 | 2, 3, 7 | 3.339 (+0.383%) | 9.906 (+0.523%) | 17.89 (+0.072%) | 0.00% (0.00%) | 35.17 (-0.517%) | 0.000122 |
| ttree_rc_m2_10x4x6um_n2 | snk2 | 2, 3, 7 | 3.625 (-0.171%) | 9.966 (-0.103%) | 18.18 (-0.034%) | 0.00% (0.00%) | 34.94 (+0.271%) | 3.81e-05 |
| ttree_rc_m2_40x20x30um_n4 | snk1 | 3, 5, 2 | 29.65 (+0.020%) | 85.66 (+0.235%) | 156.2 (+0.006%) | 0.00% (0.00%) | 4.063 (+0.005%) | 0.000467 |
| ttree_rc_m2_40x20x30um_n4 | snk2 | 2, 3, none | 34.01 (-0.272%) | 87.17 (-0.149%) | 160.6 (-0.058%) | 0.00% (0.00%) | 3.993 (+0.477%) | 0.000817 |
| ttree_rc_m2_200x100x50um_n10 | snk1 | 3, 3, none | 430.4 (+0.002%) | 1088 (+0.023%) | 2014 (+0.000%) | 0.00% (0.00%) | 0.3198 (+0.000%) | 6.37e-05 |
| ttree_rc_m2_200x100x50um_n10 | snk2 | 2, 4, none | 399.1 (+0.160%) | 1082 (+0.331%) | 1983 (+0.033%) | 0.00% (0.00%) | 0.3217 (-0.221%) | 0.00373 |
| ttree_rc_m4_30x10x20um_n3 | snk1 | 2, 3, none | 11.96 (+0.632%) | 35.78 (+0.904%) | 64.67 (+0.118%) | 0.00% (0.00%) | 9.735 (-0.830%) | 0.00103 |
| ttree_rc_m4_30x10x20um_n3 | snk2 | 2, 3, none | 13.45 (-0.205%) | 36.15 (-0.124%) | 66.15 (-0.042%) | 0.00% (0.00%) | 9.631 (+0.335%) | 0.00019 |
| ttree_rc_m4_100x40x60um_n10 | snk1 | 3, 5, 2 | 78.39 (+0.018%) | 219.2 (+0.201%) | 400.2 (+0.004%) | 0.00% (0.00%) | 1.588 (+0.003%) | 0.000767 |
| ttree_rc_m4_100x40x60um_n10 | snk2 | 2, 3, none | 84.73 (-0.225%) | 221.1 (-0.093%) | 406.6 (-0.047%) | 0.00% (0.00%) | 1.575 (+0.390%) | 0.00169 |
| ttree_rc_m4_150x60x100um_n15 | snk1 | 3, 5, none | 151.2 (+0.023%) | 440.9 (+0.272%) | 804.5 (+0.006%) | 0.00% (0.00%) | 0.7894 (+0.005%) | 0.00336 |
| ttree_rc_m4_150x60x100um_n15 | snk2 | 2, 3, none | 178.4 (-0.445%) | 450 (-0.264%) | 831.8 (-0.096%) | 0.00% (0.00%) | 0.7735 (+0.796%) | 0.0104 |
| ttree_rc_m4_1000x300x200um_n50 | snk1 | 3, 3, none | 3800 (-0.001%) | 9629 (-0.007%) | 1.782e+04 (-0.000%) | 0.00% (0.00%) | 0.03615 (+0.000%) | 0.00104 |
| ttree_rc_m4_1000x300x200um_n50 | snk2 | 2, 3, none | 3658 (-0.172%) | 9611 (-0.015%) | 1.767e+04 (-0.036%) | 0.00% (0.00%) | 0.03623 (+0.305%) | 0.0641 |
| ttree_rc_m6_300x100x200um_n20 | snk1 | 3, 5, none | 333.3 (+0.020%) | 999.5 (+0.251%) | 1822 (+0.006%) | 0.00% (0.00%) | 0.3481 (+0.006%) | 0.0075 |
| ttree_rc_m6_300x100x200um_n20 | snk2 | 2, 3, none | 406.9 (-0.391%) | 1026 (-0.237%) | 1896 (-0.085%) | 0.00% (0.00%) | 0.3391 (+0.698%) | 0.0181 |

## RLC lines on asap7 layers

| net | sink | order (1.12, 1.13, equal split) | delay (ps) | rise (ps) | settling (ps) | overshoot | bandwidth (GHz) | ISE (V² ps) |
|---|---|---|---|---|---|---|---|---|
| line_rlc_m2_100um_n10 | snk1 | 3, 3, none | 46.84 (-0.007%) | 113.6 (-0.054%) | 211.3 (-0.002%) | 0.00% (0.00%) | 3.064 (+0.001%) | 0.000118 |
| line_rlc_m4_300um_n30 | snk1 | 2, 3, none | 248.5 (-0.458%) | 624.7 (-0.240%) | 1156 (-0.099%) | 0.00% (0.00%) | 0.5572 (+0.830%) | 0.0164 |
| line_rlc_m6_200um_n20 | snk1 | 3, 3, none | 55.31 (-0.005%) | 136.3 (-0.035%) | 253.1 (-0.001%) | 0.00% (0.00%) | 2.553 (+0.000%) | 8.66e-05 |
| line_rlc_m6_1000um_n50 | snk1 | 3, 3, none | 1310 (-0.005%) | 3252 (-0.035%) | 6030 (-0.001%) | 0.00% (0.00%) | 0.107 (+0.000%) | 0.00189 |

## RLC T-trees on asap7 layers

| net | sink | order (1.12, 1.13, equal split) | delay (ps) | rise (ps) | settling (ps) | overshoot | bandwidth (GHz) | ISE (V² ps) |
|---|---|---|---|---|---|---|---|---|
| ttree_rlc_m4_150x60x100um_n15 | snk1 | 3, 5, none | 151.2 (+0.024%) | 440.8 (+0.274%) | 804.4 (+0.006%) | 0.00% (0.00%) | 0.7895 (+0.005%) | 0.00344 |
| ttree_rlc_m4_150x60x100um_n15 | snk2 | 2, 3, none | 178.4 (-0.447%) | 449.9 (-0.263%) | 831.6 (-0.096%) | 0.00% (0.00%) | 0.7737 (+0.800%) | 0.0105 |
| ttree_rlc_m6_500x200x300um_n25 | snk1 | 3, 5, none | 806.2 (+0.026%) | 2282 (+0.289%) | 4173 (+0.007%) | 0.00% (0.00%) | 0.1525 (+0.005%) | 0.0177 |
| ttree_rlc_m6_500x200x300um_n25 | snk2 | 2, 3, none | 914.6 (-0.419%) | 2317 (-0.231%) | 4282 (-0.090%) | 0.00% (0.00%) | 0.1502 (+0.747%) | 0.0496 |

## Driving-point admittance

Y(s)/s reduced with the same clustering and numerator, its direct term (the root's own capacitance) kept; the order is the least whose root voltage, driven by the net's ramp through its source resistance, meets the same bounds against the exact root voltage.

| net | order | errors at that order, or at the closest |
|---|---|---|
| ttree_rlc_book_in0p2cm | none | delay +2.4302%, slew +0.7334%, overshoot -2.95 mV, undershoot -2.03 mV |
| ttree_rlc_book_in0p3cm | none | delay +0.9736%, slew -3.5620%, overshoot +16.25 mV, undershoot +7.28 mV |
| ttree_rlc_book_in0p4cm | none | delay +6.1701%, slew -4.8351%, overshoot +21.24 mV, undershoot +16.61 mV |
| ttree_rlc_book_in0p5cm | none | delay -5.8302%, slew -2.6778%, overshoot +0.73 mV, undershoot +1.51 mV |
| ttree_rlc_book_in0p6cm | none | delay -2.5951%, slew -4.3979%, overshoot +8.27 mV, undershoot +6.75 mV |
| ttree_rlc_book_in1cm | none | delay -1.8199%, slew +1.2789%, overshoot -0.79 mV, undershoot +0.00 mV |
| ttree_rc_book_in0p2cm | 2 | delay +0.0240%, slew +0.0246%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rc_book_in0p3cm | 2 | delay +0.0247%, slew +0.0387%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rc_book_in0p4cm | 2 | delay +0.0238%, slew +0.0571%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rc_book_in0p5cm | 2 | delay +0.0223%, slew +0.0698%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rc_book_in0p6cm | 2 | delay +0.0200%, slew +0.0787%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rc_book_in1cm | 2 | delay -0.1552%, slew +0.1917%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m2_2um_n1 | 1 | delay -0.0000%, slew -0.0000%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m2_5um_n2 | 1 | delay +0.0001%, slew -0.0085%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m2_20um_n4 | 2 | delay +0.0028%, slew +0.0169%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m2_50um_n10 | 2 | delay +0.1520%, slew +0.0956%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m2_200um_n20 | 5 | delay +0.1157%, slew +0.1333%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m2_1000um_n50 | none | delay -0.2395%, slew -1.0686%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m4_20um_n5 | 2 | delay +0.0015%, slew +0.0010%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m4_100um_n10 | 3 | delay +0.0509%, slew +0.0025%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m4_200um_n20 | 4 | delay +0.0570%, slew +0.0083%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m4_300um_n30 | 5 | delay +0.1253%, slew +0.0154%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m4_1000um_n50 | none | delay +0.8217%, slew +0.5213%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m6_50um_n5 | 2 | delay +0.0046%, slew -0.0002%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m6_500um_n25 | 5 | delay +0.3235%, slew +0.0284%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rc_m6_1000um_n50 | none | delay -0.7187%, slew +0.0002%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rc_m2_10x4x6um_n2 | 1 | delay -0.2418%, slew +0.4646%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rc_m2_40x20x30um_n4 | 2 | delay -0.3536%, slew +0.3662%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rc_m2_200x100x50um_n10 | 6 | delay +0.3423%, slew -0.2993%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rc_m4_30x10x20um_n3 | 2 | delay +0.0531%, slew +0.0281%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rc_m4_100x40x60um_n10 | 4 | delay +0.1727%, slew +0.0188%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rc_m4_150x60x100um_n15 | 5 | delay +0.2028%, slew +0.0104%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rc_m4_1000x300x200um_n50 | none | delay -6.6996%, slew -5.7417%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rc_m6_300x100x200um_n20 | 6 | delay +0.3772%, slew +0.0173%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rlc_m2_100um_n10 | 3 | delay +0.1651%, slew -0.0813%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rlc_m4_300um_n30 | 5 | delay +0.1048%, slew +0.0141%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rlc_m6_200um_n20 | 3 | delay +0.1564%, slew +0.0291%, overshoot +0.00 mV, undershoot +0.00 mV |
| line_rlc_m6_1000um_n50 | 8 | delay +0.4789%, slew +0.0220%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rlc_m4_150x60x100um_n15 | 5 | delay +0.1747%, slew +0.0103%, overshoot +0.00 mV, undershoot +0.00 mV |
| ttree_rlc_m6_500x200x300um_n25 | none | delay +0.9213%, slew +0.7207%, overshoot +0.00 mV, undershoot +0.00 mV |
