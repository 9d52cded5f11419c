# PDM pixel specification with an unclosed list
kit: sky130A
full_scale_current: [10 nA
frame_time: 100 us
