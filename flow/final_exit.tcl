# the final images hang without a display, and every figure comes from the reports before them
exit
