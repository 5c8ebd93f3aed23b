# a ring of 1 MHz per uA for the plant's tests: band step 10 MHz, unit 1 MHz, 800 MHz at band 36 and 64 units
corner = "tt_027C_1v80"

[dco]
i_base_a = 376e-6
i_band_a = 10e-6
i_unit_a = 1e-6
ring_i_a = [100e-6, 2000e-6]
ring_f_hz = [100e6, 2000e6]

[prop]
dtp_up_s = [0.5e-12, 1.0e-12, 1.5e-12, 2.0e-12, 2.5e-12, 3.0e-12, 3.5e-12, 4.0e-12]
dtp_dn_s = [0.6e-12, 1.1e-12, 1.6e-12, 2.1e-12, 2.6e-12, 3.1e-12, 3.6e-12, 4.1e-12]

[detector]
offset_s = 0.0
detector_noise_s = 1e-15

[divider]
fb_delay_s = 100e-12
clk_div_extra_ck = 0.25

[noise]
l_1mhz_dbc = -95.0
flicker_corner_hz = 1e6
