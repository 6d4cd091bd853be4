# ----------------------------------------------------------------------
# post_grt.tcl    Antenna repair with a margin after global routing
# ----------------------------------------------------------------------

# The flow's own repair stops at the rule. Nets within 30% of it are repaired too, so that the detailed
# routes seldom break it and the detailed router's repair, which runs pin access and routes again (about
# 3 min), is seldom needed.
repair_antennas -iterations 5 -ratio_margin 30
check_placement -verbose
