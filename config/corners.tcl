# ----------------------------------------------------------------------
# corners.tcl      first release corners
# ----------------------------------------------------------------------

# hot operation, not shipped by the kit
define_corner ss_0p63v_125c   -model 7nm_SS -temp 125 -supply_factor 1.0

# ageing review at 0.9 of the header's nominal supply
define_corner ss_0p567v_125c  -model 7nm_SS -temp 125 -supply_factor 0.9

# shipped by the kit, for comparison with its tables
define_corner ss_0p63v_100c   -model 7nm_SS -temp 100 -supply 0.63
define_corner tt_0p70v_25c    -model 7nm_TT -temp 25  -supply 0.70
define_corner ff_0p77v_0c     -model 7nm_FF -temp 0   -supply 0.77

# release set, and the two corners built in CI
define_corner_set release {ss_0p63v_125c ss_0p567v_125c ss_0p63v_100c tt_0p70v_25c ff_0p77v_0c}
define_corner_set sample  {ss_0p63v_125c tt_0p70v_25c}
