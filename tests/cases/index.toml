# written by kupole char --refine (make library); CI measures this index as it is

[AOI22xp5_ASAP7_75t_L]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]

[AOI22xp5_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]

[AOI22xp5_ASAP7_75t_SL]
slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]

[BUFx4_ASAP7_75t_L]
slew_ps = [5, 10, 20, 40, 80, 160, 320]
load_ff = [0.36, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32]

[BUFx4_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 160, 320]
load_ff = [0.36, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32]

[BUFx4_ASAP7_75t_SL]
slew_ps = [5, 10, 20, 40, 80, 160, 320]
load_ff = [0.36, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32]

[INVx8_ASAP7_75t_L]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]

[INVx8_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]

[INVx8_ASAP7_75t_SL]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]

[MAJIxp5_ASAP7_75t_L]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]

[MAJIxp5_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]

[MAJIxp5_ASAP7_75t_SL]
slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]

[NAND2x1p5_ASAP7_75t_L]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]

[NAND2x1p5_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]

[NAND2x1p5_ASAP7_75t_SL]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]

[XOR2xp5_ASAP7_75t_L]
slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]

[XOR2xp5_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]

[XOR2xp5_ASAP7_75t_SL]
slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
