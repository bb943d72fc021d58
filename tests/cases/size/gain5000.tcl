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
