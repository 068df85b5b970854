* Behavioural cal_path with the ports of the transistor block

* no filters and no comparator: q stays low
.subckt cal_path sdo rep clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal_short q vcc vdd vss
rq q vss 10k
.ends cal_path
