# written by kupole char --refine (make library); CI measures this index as it is

[AOI22xp5_ASAP7_75t_L]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
driver_slew_ps = [5, 10, 20, 40, 80, 120, 130, 140, 160, 200, 240, 280, 320]

[AOI22xp5_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
driver_slew_ps = [5, 10, 20, 40, 80, 100, 120, 140, 160, 200, 240, 280, 320]

[AOI22xp5_ASAP7_75t_SL]
slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
driver_slew_ps = [5, 10, 20, 40, 80, 160, 180, 200, 220, 240, 260, 280, 320]

[BUFx4_ASAP7_75t_L]
slew_ps = [5, 10, 20, 40, 80, 160, 320]
load_ff = [0.36, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32]
driver_slew_ps = [5, 10, 20, 40, 80, 160, 180, 200, 220, 240, 260, 280, 320]

[BUFx4_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 160, 320]
load_ff = [0.36, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32]
driver_slew_ps = [5, 10, 20, 40, 80, 160, 320]

[BUFx4_ASAP7_75t_SL]
slew_ps = [5, 10, 20, 40, 80, 160, 320]
load_ff = [0.36, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32]
driver_slew_ps = [5, 10, 20, 40, 60, 70, 80, 100, 120, 140, 160, 240, 320]

[INVx8_ASAP7_75t_L]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.184, 0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]
driver_slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]

[INVx8_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.184, 0.36, 3.06, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]
driver_slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]

[INVx8_ASAP7_75t_SL]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.184, 0.36, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]
driver_slew_ps = [5, 10, 20, 40, 80, 120, 160, 200, 205, 210, 220, 240, 320]

[MAJIxp5_ASAP7_75t_L]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
driver_slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]

[MAJIxp5_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
driver_slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]

[MAJIxp5_ASAP7_75t_SL]
slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
driver_slew_ps = [5, 10, 20, 40, 80, 120, 140, 160, 180, 200, 240, 280, 320]

[NAND2x1p5_ASAP7_75t_L]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9]
driver_slew_ps = [5, 10, 20, 40, 80, 120, 160, 180, 200, 220, 240, 280, 320]

[NAND2x1p5_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9]
driver_slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]

[NAND2x1p5_ASAP7_75t_SL]
slew_ps = [5, 10, 20, 40, 80, 120, 160, 240, 320]
load_ff = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 47.9]

[XOR2xp5_ASAP7_75t_L]
slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]
load_ff = [0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
driver_slew_ps = [5, 10, 20, 40, 80, 160, 240, 250, 260, 280, 300, 310, 320]

[XOR2xp5_ASAP7_75t_R]
slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]
load_ff = [0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
driver_slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]

[XOR2xp5_ASAP7_75t_SL]
slew_ps = [5, 10, 20, 40, 80, 160, 240, 320]
load_ff = [0.23, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
driver_slew_ps = [5, 10, 20, 40, 80, 160, 180, 200, 220, 240, 260, 280, 320]
