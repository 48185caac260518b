# ==============================================================================
# scan_core_sizes.py
# Device sizes of the scan core, in um
# ==============================================================================

sw_w = 4
dly_wp = 0.42
dly_wn = 0.42
dly_l = 2
nor_wp = 1
lg_wn = 0.42
drv_wp = 1
nand_wp = 0.84
nand_wn = 0.84
bias_w = 4
bias_l = 1
pair_w = 40
pair_l = 0.35
load_w = 1
load_l = 0.5
fb_w = 175
fb_l = 0.35
fb_nf = 25
cff_w = 6
cff_l = 6
cc_w = 5
cc_l = 5
