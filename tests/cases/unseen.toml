# written by kupole unseen from tests/cases/index.toml (kupole/char/unseen.py); regenerate, do not edit
# slews in ps and loads in fF strictly inside the grid cells of each cell's index; no fit or refinement reads them

seed = 20261220

[AOI22xp5_ASAP7_75t_L]
points = [[289, 2.147], [6.735, 17.46], [283.7, 16.95], [291, 0.5611], [34.05, 15.22], [282, 2.443], [6.925, 15.87], [101.1, 3.802], [145.6, 0.479]]

[AOI22xp5_ASAP7_75t_R]
points = [[282.9, 9.083], [66.27, 15.51], [267.5, 16.95], [6.931, 0.601], [32.6, 0.968], [275.9, 3.858], [209.4, 0.4631], [17.18, 1.143], [8.556, 0.5139]]

[AOI22xp5_ASAP7_75t_SL]
points = [[275.6, 0.5906], [28.15, 14.51], [264.5, 17.41], [63.13, 0.5019], [66.1, 0.5209], [104.4, 0.9054], [213.7, 4.955], [268.6, 0.6133], [51.74, 0.57]]

[BUFx4_ASAP7_75t_L]
points = [[255, 36.13], [15.2, 121.7], [259.3, 133.1], [28.21, 1.327], [7.028, 3.73], [8.592, 77.95], [56.71, 37.72], [66.68, 15.37], [102.4, 18.74]]

[BUFx4_ASAP7_75t_R]
points = [[273.5, 2.242], [12.69, 147], [233.6, 122.5], [268.2, 2.088], [206.7, 15.2], [243.3, 8.773], [109.1, 9.737], [60.15, 0.9997], [66.1, 4.939]]

[BUFx4_ASAP7_75t_SL]
points = [[200.7, 8.953], [61.67, 122.9], [214.7, 151.4], [7.43, 0.9972], [27.32, 1.7], [68.06, 1.049], [134.7, 122.6], [66.27, 4.732], [57.16, 146]]

[INVx8_ASAP7_75t_L]
points = [[281.5, 8.768], [130.3, 241.1], [299, 240.5], [26.04, 0.3059], [141.5, 20.09], [144.9, 0.2838], [28.98, 235.7], [213.4, 18.52], [91.06, 0.2424]]

[INVx8_ASAP7_75t_R]
points = [[294.7, 2.228], [91.56, 235.9], [263.8, 313.2], [103.3, 0.3159], [6.605, 2.155], [54.1, 303.4], [295.7, 17.27], [8.342, 0.3131], [52.98, 8.861]]

[INVx8_ASAP7_75t_SL]
points = [[294.8, 3.811], [141.8, 267.5], [274.2, 298.7], [138.5, 0.2819], [104.5, 3.162], [96.15, 29.93], [15.07, 234.1], [278.9, 0.2651], [133.5, 8.545]]

[MAJIxp5_ASAP7_75t_L]
points = [[290.7, 0.5568], [30.26, 15.79], [266.2, 17.11], [6.458, 0.5621], [139, 18.91], [25.76, 0.5249], [263.8, 4.498], [8.591, 4.244], [31.68, 20.01]]

[MAJIxp5_ASAP7_75t_R]
points = [[269.7, 8.788], [136.6, 18.88], [297.2, 15.53], [7.854, 0.4637], [8.057, 2.192], [260.9, 0.5104], [59.55, 0.5748], [272, 4.67], [64.98, 1.129]]

[MAJIxp5_ASAP7_75t_SL]
points = [[297.2, 2.172], [25.05, 15.29], [262.5, 17.49], [197.7, 0.556], [7.686, 7.468], [7.812, 1.845], [17.03, 0.4751], [6.86, 1.198], [103.8, 3.677]]

[NAND2x1p5_ASAP7_75t_L]
points = [[281.3, 2.433], [105.5, 36.17], [276.9, 35.97], [99.42, 0.48], [132.9, 1.049], [276.4, 39.86], [6.467, 0.5938], [53.78, 4.71], [55.46, 29.48]]

[NAND2x1p5_ASAP7_75t_R]
points = [[286.1, 9.693], [54.82, 32.61], [299.1, 30.05], [56.11, 0.6202], [7.871, 36.15], [62.96, 1.065], [141.3, 7.921], [275.5, 8.324], [67.2, 1.938]]

[NAND2x1p5_ASAP7_75t_SL]
points = [[292.3, 4.04], [60, 34.94], [293.2, 40.03], [69.77, 0.5996], [69.19, 9.047], [8.728, 8.194], [287.8, 17.98], [6.811, 1.082], [14.5, 16.02]]

[XOR2xp5_ASAP7_75t_L]
points = [[279.9, 4.258], [12.91, 17.68], [293.2, 18.3], [184, 0.3032], [27.3, 3.64], [216.6, 1.152], [262.1, 4.682], [63.52, 4.808], [62.07, 0.3045]]

[XOR2xp5_ASAP7_75t_R]
points = [[297.8, 4.721], [203.2, 19.63], [276.4, 16.7], [27.3, 0.3189], [13.24, 7.346], [7.685, 0.5837], [187.3, 7.902], [33.02, 7.356], [184.1, 2.236]]

[XOR2xp5_ASAP7_75t_SL]
points = [[284.7, 2.356], [7.609, 19.8], [270.6, 16.77], [7.436, 0.3056], [103.4, 2.244], [28.47, 3.844], [181, 0.6153], [191.1, 1.951], [27.13, 2.197]]
