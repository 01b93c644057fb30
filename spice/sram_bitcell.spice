* 6T SRAM bit cell
.subckt sram_bitcell bl blb wl vdd vss
* q is the true node on bl, qb its complement on blb
xtrue qb q bl wl vdd vss sram_halfcell
xcomp q qb blb wl vdd vss sram_halfcell
.ends sram_bitcell
