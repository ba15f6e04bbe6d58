# written by kupole unseen from tests/cases/index.toml (kupole/char/unseen.py); regenerate, do not edit
# slews in ps and loads in fF strictly inside the grid cells of each cell's index; no fit or refinement reads them

seed = 20261220

[AOI22xp5_ASAP7_75t_L]
points = [[295, 2.322], [7.456, 15.52], [281.2, 17.82], [277.7, 1.179], [204.7, 19.62], [26.43, 0.5488], [295.7, 3.989], [95.1, 8.798]]

[AOI22xp5_ASAP7_75t_R]
points = [[266.5, 7.92], [6.408, 17.7], [286.2, 19.09], [93.85, 7.742], [197.7, 0.499], [106.8, 0.5868], [26.89, 1.043], [267.2, 4.657]]

[AOI22xp5_ASAP7_75t_SL]
points = [[282.3, 4.434], [8.293, 20.09], [280.3, 19], [275.6, 18.9], [28.15, 7.253], [264.5, 17.41], [7.892, 2.008], [8.263, 2.083]]

[BUFx4_ASAP7_75t_L]
points = [[207, 18.24], [7.359, 122.3], [258.9, 144.4], [240.4, 1.547], [15.94, 72.26], [7.602, 121.7], [64.83, 4.159], [112.8, 127.5]]

[BUFx4_ASAP7_75t_R]
points = [[266.7, 30.74], [12.8, 149.9], [230.3, 156.9], [8.505, 1.943], [7.872, 141.2], [14.48, 157.5], [69.87, 7.307], [63.82, 67.27]]

[BUFx4_ASAP7_75t_SL]
points = [[243.7, 1.276], [8.452, 138.6], [200.6, 152.3], [274.4, 60.07], [200.2, 118.8], [69.69, 1.319], [8.7, 1.001], [124.3, 17.76]]

[INVx8_ASAP7_75t_L]
points = [[282.5, 78.4], [12.73, 310.3], [266.4, 305.4], [211.4, 4.218], [286.7, 154.3], [8.023, 18.15], [135.5, 2.199], [15, 3.954]]

[INVx8_ASAP7_75t_R]
points = [[264.1, 4.93], [61.45, 321.5], [289.9, 288.8], [7.246, 29.47], [146.7, 2], [131.1, 1.256], [202.4, 242.4], [149.3, 1.687]]

[INVx8_ASAP7_75t_SL]
points = [[263.8, 4.136], [7.914, 322.5], [265.7, 306.8], [54.1, 18.96], [147.9, 276.3], [66.74, 319.5], [13.25, 3.267], [146.5, 3.177]]

[MAJIxp5_ASAP7_75t_L]
points = [[291.1, 0.5559], [58.04, 16.44], [289.6, 16.84], [102.3, 1.162], [281.5, 16.17], [6.496, 4.339], [25.4, 0.5352], [276.9, 15.41]]

[MAJIxp5_ASAP7_75t_R]
points = [[296, 1.177], [30.93, 17.43], [269.6, 15.29], [29.7, 0.465], [124.9, 17], [32.83, 0.4636], [276.7, 3.737], [7.809, 4.949]]

[MAJIxp5_ASAP7_75t_SL]
points = [[277.2, 9.779], [30.08, 16.91], [269.7, 17.58], [68.32, 9.442], [8.572, 15.53], [285.7, 7.419], [8.057, 0.5479], [50.43, 16.33]]

[NAND2x1p5_ASAP7_75t_L]
points = [[290.5, 2.295], [57.58, 15.23], [269.4, 17.9], [17.16, 8.688], [12.52, 0.9556], [25.63, 8.747], [58.87, 8.895], [203, 3.734]]

[NAND2x1p5_ASAP7_75t_R]
points = [[263.8, 7.354], [102, 18.4], [297.8, 14.54], [279.8, 0.5219], [33.15, 17.46], [67.59, 0.5892], [61.13, 1.052], [201.6, 8.557]]

[NAND2x1p5_ASAP7_75t_SL]
points = [[292, 1.936], [16.35, 15.97], [260.7, 16.76], [109.1, 0.4977], [62.61, 2.214], [136.9, 2.269], [67.31, 15.79], [13.85, 0.6258]]

[XOR2xp5_ASAP7_75t_L]
points = [[278.3, 0.5515], [6.876, 16.63], [275.6, 19.35], [53.84, 1.074], [278.5, 14.7], [8.56, 3.614], [13.34, 4.736], [16.54, 4.04]]

[XOR2xp5_ASAP7_75t_R]
points = [[298.4, 4.523], [34.91, 16.39], [287.8, 17.98], [6.811, 2.164], [276, 8.009], [16.3, 18.35], [115.5, 18.34], [127.1, 7.59]]

[XOR2xp5_ASAP7_75t_SL]
points = [[264, 9.005], [27.3, 14.56], [296.6, 18.42], [51.03, 2.341], [63.52, 0.601], [31.04, 4.53], [137, 7.738], [12.92, 9.381]]
