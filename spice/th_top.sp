.subckt th_top vinp vinn voutp voutn clk ibias cal cmp_clk cmp_swap cmp_q trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* Every loop-break pair of the open channel is closed here.
Xopen vinp vinn voutp voutn voutp voutn voutp voutn acm acm lcm lcm sp sn sp sn clk ibias cal cmp_clk cmp_swap cmp_q
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss th_open

.ends th_top
