* cal_path: filtered pad and replica into the trimmed comparator

.subckt cal_path sdo rep clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal_short q vcc vdd vss

* filters, tapped at the pad and at REP
xfilter_sdo sdo sdo_filtered vss lp_filter
xfilter_rep rep rep_filtered vss lp_filter
xwire_sdo sdo vss cparasitic C=1f
xwire_rep rep vss cparasitic C=1f

* short during trim, ahead of the shifters
xup cal_short short_b vcc vdd vss lvl_up
xshort sdo_filtered rep_filtered short_b trim_switch

* shifters
xshift_sdo sdo_filtered sdo_shifted vcc vdd vss lvl_shift
xshift_rep rep_filtered rep_shifted vcc vdd vss lvl_shift
xwire_sdo_shifted sdo_shifted vss cparasitic C=10f
xwire_rep_shifted rep_shifted vss cparasitic C=10f

* comparator
xcmp sdo_shifted rep_shifted clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 q vdd vss strongarm

.ends cal_path
