kit = "sky130"

[line]
taps = [28, 32, 36, 40, 46, 52, 58, 66]
units = 64

[line.unit]
switch_n = { w = 0.8, l = 0.15, nf = 1 }
switch_p = { w = 1.6, l = 0.15, nf = 1 }
starve_n = { w = 3.0, l = 0.35, nf = 1 }
starve_p = { w = 6.0, l = 0.35, nf = 2 }
mim = { w = 3.0, l = 3.0 }

[line.tap_inverter]
n = { w = 0.42, l = 0.15, nf = 1 }
p = { w = 0.84, l = 0.15, nf = 1 }

[line.select_inverter]
n = { w = 0.42, l = 0.15, nf = 1 }
p = { w = 0.84, l = 0.15, nf = 1 }

[line.pass_gate]
n = { w = 0.42, l = 0.15, nf = 1 }
p = { w = 0.42, l = 0.15, nf = 1 }

[line.buffer]
n = { w = 0.84, l = 0.15, nf = 1 }
p = { w = 1.68, l = 0.15, nf = 1 }

[line.bias]
nominal_ua = 49.0
tune_low = 0.7
tune_high = 1.3
