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

[stage.logic]
n = { w = 0.42, l = 0.15 }
p = { w = 0.84, l = 0.15 }

[stage.frontend_logic]
n = { w = 0.84, l = 0.15 }
p = { w = 1.68, l = 0.15 }

[stage.nand3]
n = { w = 0.84, l = 0.15 }
p = { w = 0.84, l = 0.15 }

[stage.x_node]
n = { w = 0.84, l = 0.15 }
p = { w = 2.52, l = 0.15 }

[stage.p_driver]
n = { w = 0.84, l = 0.15 }
p = { w = 1.68, l = 0.15 }

[stage.line_driver]
n = { w = 0.42, l = 0.15 }
p = { w = 0.84, l = 0.15 }

[stage]
pulldown = { w = 1.0, l = 0.15 }
pulldown_resistor = { w = 0.35, l = 1.7 }

# LN and the guard LG pull SLG down on the avalanche, LP (least width, because S couples through it onto SLG)
# restores it, and the keeper holds it at VDD while S rises
[stage.shifter]
pull_down = { w = 1.68, l = 0.5 }
guard = { w = 3.36, l = 0.5 }
pull_up = { w = 0.42, l = 0.5 }
keeper = { w = 0.42, l = 0.15 }

# H1 holds the falling edge of GATE and not SL for about 0.3 ns
[stage.h1]
starve = { w = 6.0, l = 0.35, nf = 2 }
switch_n = { w = 0.84, l = 0.15 }
switch_p = { w = 1.5, l = 0.15 }
mim = { w = 2.0, l = 2.0 }
out = { n = { w = 0.42, l = 0.15 }, p = { w = 0.84, l = 0.15 } }

# the one-shot's reset delay passes P's rising edge w_inj late and resets at once
[stage.one_shot]
starve = { w = 0.75, l = 0.35 }
switch_n = { w = 0.84, l = 0.15 }
switch_p = { w = 1.5, l = 0.15 }
mim = { w = 4.5, l = 4.5 }
out = { n = { w = 0.42, l = 0.15 }, p = { w = 0.84, l = 0.15 } }

# the restorer's trim delay passes a rising edge late and resets at once
[stage.trim]
starve = { w = 0.75, l = 0.35 }
switch_n = { w = 0.84, l = 0.15 }
switch_p = { w = 1.5, l = 0.15 }
mim = { w = 3.0, l = 3.0 }
out = { n = { w = 0.42, l = 0.15 }, p = { w = 0.84, l = 0.15 } }

# the restorer's stretch holds the falling edge until the pulse is w_line wide, and drives VOUT
[stage.stretch]
starve = { w = 1.5, l = 0.35 }
switch_n = { w = 0.84, l = 0.15 }
switch_p = { w = 1.5, l = 0.15 }
mim = { w = 3.0, l = 3.0 }
out = { n = { w = 0.84, l = 0.15 }, p = { w = 1.68, l = 0.15 } }

[frontend]
vhv = 3.3
junction_ff = 150.0
k_load_ff = 25.0
k_wiring_ff = 8.64
kq_wiring_ff = 5.45
ve_min = 2.3
ve_max = 3.3
quench_current_ua = 50.0
quench_share = 0.25
dead_time_centre_ns = 40.6
dead_time_min_ns = 30.0
dead_time_max_ns = 55.0
threshold_v = 1.85
threshold_min_v = 1.5
threshold_max_v = 2.2
# measured SPAD jitter of the published streak camera, because the bench SPAD model has none of its own
spad_jitter_ps = 64.0

# stage_fixed_ns is an allowance for node X and the restorer at tt until the stage bench measures it
[tuning]
stage_fixed_ns = 1.1
fastest_ns = 13.0
slowest_ns = 45.5

# the core sets the temperature law of the line current, and the PTAT share is sized from the kit
[bias]
fixed_copies = 3
tune_low = 0.6
tune_high = 1.4
steer_v = 0.5
diode_stack = 14
core_n = { w = 8.0, l = 4.0 }
core_p = { w = 1.0, l = 8.0 }
pair = { w = 4.0, l = 2.0 }
filter_kohm = 1000.0
filter_mim = { w = 4.0, l = 4.0 }
reference_kohm = 2000.0
reference_mim = { w = 10.0, l = 10.0 }
startup_n = { w = 0.42, l = 4.0 }
startup_pull_up = { w = 0.42, l = 20.0 }
arm_n = { w = 1.0, l = 0.5 }
arm_p = { w = 0.42, l = 1.0 }
quench_driver = { n = { w = 1.0, l = 0.5 }, p = { w = 2.0, l = 0.5 } }
