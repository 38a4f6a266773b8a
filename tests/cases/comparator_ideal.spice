* Ideal comparator with a known offset at its inputs
* The preamp subtracts offset from the input once time passes from, and
* gains it by 10. The latch is a master and slave pair: the master tracks the
* decision while clk is high, and the slave takes it while clk is low, so q
* changes at the falling edge through an RC of 0.5 ns.

.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
bbuffer x vgnd v = v(a)
.ends sky130_fd_sc_hd__buf_2

.subckt comp_preamp vdd vss inp inn out outm ib en offset=0 from=0
bout out vss v = 0.9 + 10*(v(inp) - v(inn) - {offset}*u(time - {from}))
boutm outm vss v = 0.9 - 10*(v(inp) - v(inn) - {offset}*u(time - {from}))
rib ib vss 50k
.ends comp_preamp

.subckt comp_latch vdd vss inp inn clk q
.model track sw vt=0.9 vh=0.01 ron=1 roff=1e12
bdecision decision vss v = v(vdd)*u(v(inp) - v(inn))
bclock_n clock_n vss v = v(vdd) - v(clk)
smaster decision master clk vss track
cmaster master vss 1p
bmaster master_out vss v = v(master)
sslave master_out slave clock_n vss track
cslave slave vss 1p
bslave slave_out vss v = v(slave)
rq slave_out q 1k
cq q vss 0.5p
.ends comp_latch
