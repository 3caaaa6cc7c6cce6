.subckt sample_flop vdd vss clk d q

Nncb cb clk vss vss nmos_lvt L=20n nfin=1 $ min, one local clock inverter
Npcb cb clk vdd vdd pmos_lvt L=20n nfin=1 $ min, one local clock inverter

* master
Nntd ma cb d vss nmos_lvt L=20n nfin=1 $ min, light load on the ring tap
Nptd ma clk d vdd pmos_lvt L=20n nfin=1 $ min, light load on the ring tap
Nnmb mb ma vss vss nmos_lvt L=20n nfin=1 $ min, latch loop gain resolves a close edge
Npmb mb ma vdd vdd pmos_lvt L=20n nfin=1 $ min, latch loop gain resolves a close edge
Nnmf mf mb vss vss nmos_lvt L=20n nfin=1 $ min, keeper
Npmf mf mb vdd vdd pmos_lvt L=20n nfin=1 $ min, keeper
Nntm ma clk mf vss nmos_lvt L=20n nfin=1 $ min, keeper gate
Nptm ma cb mf vdd pmos_lvt L=20n nfin=1 $ min, keeper gate

* slave
Nnts sa clk mb vss nmos_lvt L=20n nfin=1 $ min, slave input gate
Npts sa cb mb vdd pmos_lvt L=20n nfin=1 $ min, slave input gate
Nnq q sa vss vss nmos_lvt L=20n nfin=1 $ min, q goes to one logic input
Npq q sa vdd vdd pmos_lvt L=20n nfin=1 $ min, q goes to one logic input
Nnsf sf q vss vss nmos_lvt L=20n nfin=1 $ min, keeper
Npsf sf q vdd vdd pmos_lvt L=20n nfin=1 $ min, keeper
Nntk sa cb sf vss nmos_lvt L=20n nfin=1 $ min, keeper gate
Nptk sa clk sf vdd pmos_lvt L=20n nfin=1 $ min, keeper gate

* wire load
Cw_cb cb vss {0.15f*cap_scale*wire_scale}
Cw_ma ma vss {0.15f*cap_scale*wire_scale}
Cw_mb mb vss {0.15f*cap_scale*wire_scale}
Cw_mf mf vss {0.15f*cap_scale*wire_scale}
Cw_sa sa vss {0.15f*cap_scale*wire_scale}
Cw_sf sf vss {0.15f*cap_scale*wire_scale}
.ends sample_flop
