# written by kupole char --refine (make library); CI measures this index as it is

[INVx8_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]

[NAND2x1p5_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
