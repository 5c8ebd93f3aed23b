# The DCO's supply sensitivity at fixed codes, in % of frequency per 100 mV, at each corner: the row dco_supply's
# figure (dco_fixed_codes.supply_pct_per_100mv), as `signoff sim` dco_fixed_codes printed it at each corner on the
# schematic feed with the extracted dco_core. model/supply.py reads it for the supply ramp; copy the bench's new
# figures here whenever the feed or the core changes.
[supply_pct_per_100mv]
tt_027C_1v80 = 0.564918
ss_105C_1v71 = 0.783698
ff_n40C_1v89 = 0.561805
