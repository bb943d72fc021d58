# sizes fixture for the netlist step, written for the tests
set sized_for {vin 1.3 vout 1.2 vref 0.6 ibias 20e-9 iload_max 1e-3 cl 10e-12 iq_max 25e-6 ea_i1 50e-9 ea_i2 150e-9 ea_cgate 1.5e-12 ea_gain 1000 ea_pair_wl 12 ea_mirror_wl 25}
set sizes {ea {n_bias 2 n_vcp 2 n_res 1 n_tail 5 n_sink 15 n_in 4 n_mir 2 n_cas 2 n_vcpd 1 n_up 1}}
