# LDO targets with ea_gain raised to 5000, past what the amplifier reaches (size tests)

# Supply, output and reference
target vin        1.3      V
target vout       1.2      V
target vref       0.6      V
target ibias      20e-9    A

# Load
target iload_max  1e-3     A
target cl         10e-12   F

# Quiescent budget at no load
target iq_max     25e-6    A

# Error amplifier
target ea_i1      50e-9    A
target ea_i2      150e-9   A
target ea_cgate   1.5e-12  F
target ea_gain    5000     V/V
target ea_pair_wl 12       um2
target ea_mirror_wl 25     um2

# Supply range, over which the loop is sized
target vin_max    1.5      V

# Quiescent check at ff, 85 C and resistors low
target iq_ff_max  20e-6    A

# Currents around the amplifier
target divider_i  0.6e-6   A
target bias_local 320e-9   A
target g1_i       0.8e-6   A
target g2_tail    1.2e-6   A
target g2_out     7.5e-6   A
target sink_floor 0.16e-6  A
target sink_standing 1e-6 A

# G-stage output levels and the pass gate at full load at ss
target g1_level   0.2      V
target g2_level   0.45     V
target pg_min     0.3      V

# Capacitors
target cpass1     1e-12    F
target cpass2     5e-12    F
target cg2a       0.6e-12  F
target chf        1e-12    F
target cbypass    1.6e-12  F
target co1        0.2e-12  F
