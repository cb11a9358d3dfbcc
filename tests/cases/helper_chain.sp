* ============================================================================
* helper_chain.sp  Two inverter chains on one helper, one nested
* ============================================================================

.subckt chain_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=21n nfin=3 asej=2.673e-15 adej=2.673e-15 psej=147n pdej=147n
Nn y a vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
.ends chain_inv

.subckt chain_pair a y vdd vss
X1 a m vdd vss chain_inv
X2 m y vdd vss chain_inv
Cw_m m vss {0.15f*wire}
.ends chain_pair

.subckt chain a y yb vdd vss
Nt t a vss vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n
Xa t y vdd vss chain_pair
Xb t yb vdd vss chain_inv
Cw_t t vss {0.15f*wire}
.ends chain
