* Helper phase-frequency detector

* Resettable flop with D tied high, static between edges
.subckt pfd_flop clk rst q vdd vss
Np1 x rst vdd vdd pmos_lvt nfin=1     $ 1 fin: s only needs to rise within half a reference cycle
Np2 s clk x vdd pmos_lvt nfin=1       $ 1 fin: same as its series partner
Nn1 s rst vss vss nmos_lvt nfin=2     $ 2 fins: clears s quickly, shortens the reset pulse
Npk s h x vdd pmos_lvt nfin=1         $ 1 fin: keeper, never fights the reset because x is cut
Nnk1 s h k vss nmos_lvt nfin=1        $ 1 fin: keeper for s low while clk is high
Nnk2 k clk vss vss nmos_lvt nfin=1    $ 1 fin: same as its series partner
Np3 h clk vdd vdd pmos_lvt nfin=1     $ 1 fin: precharge while clk is low
Np4 h s vdd vdd pmos_lvt nfin=1       $ 1 fin: raises h as soon as the reset clears s
Nn3 h s m vss nmos_lvt nfin=2         $ 2 fins: fast fall of h on the clock edge
Nn4 m clk vss vss nmos_lvt nfin=2     $ 2 fins: same as its series partner
Nnq q h vss vss nmos_lvt nfin=2       $ 2 fins: drives the pump and the reset gate
Npq q h vdd vdd pmos_lvt nfin=2       $ 2 fins: same as the NMOS
Cw_x x vss {cwire}
Cw_s s vss {cwire}
Cw_k k vss {cwire}
Cw_h h vss {cwire}
Cw_m m vss {cwire}
.ends pfd_flop

.subckt pfd_inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=1        $ 1 fin: unit delay of the reset path
Np y a vdd vdd pmos_lvt nfin=1        $ 1 fin: same as the NMOS
.ends pfd_inv

.subckt pfd vdd vss ref div en up dn
Xup ref rst up vdd vss pfd_flop
Xdn div rst dn vdd vss pfd_flop

* Detect up and dn both high
Na1 both_b up n1 vss nmos_lvt nfin=1  $ 1 fin: light load on up
Na2 n1 dn vss vss nmos_lvt nfin=1     $ 1 fin: light load on dn
Na3 both_b up vdd vdd pmos_lvt nfin=1 $ 1 fin: light load on up
Na4 both_b dn vdd vdd pmos_lvt nfin=1 $ 1 fin: light load on dn

* Delay the reset
Xd1 both_b r1 vdd vss pfd_inv
Xd2 r1 r2 vdd vss pfd_inv
Xd3 r2 r3 vdd vss pfd_inv
Xd4 r3 r4 vdd vss pfd_inv

* Reset on overlap or while disabled
Nr1 rst r4 n2 vss nmos_lvt nfin=2     $ 2 fins: drives both flops
Nr2 n2 en vss vss nmos_lvt nfin=2     $ 2 fins: same as its series partner
Nr3 rst r4 vdd vdd pmos_lvt nfin=2    $ 2 fins: raises the reset quickly
Nr4 rst en vdd vdd pmos_lvt nfin=2    $ 2 fins: holds both flops in reset when en is low

Cw_rst rst vss {cwire}
Cw_both_b both_b vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_n2 n2 vss {cwire}
.ends pfd
