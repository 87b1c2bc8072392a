* gf_trim_delay

* One capacitor bank, from three square MIM sizes: the half-LSB plate (1.355 um,
* 2.97 fF), the LSB plate (1.88 um, 5.60 fF) and the eight-LSB plate (5.41 um).
* The LSB and eight-LSB sides are set for a ratio of eight with the kit's edge
* term counted, so the binary weights hold. The half plate is the smallest that
* keeps its TopVia1 (MIM.h), 0.53 LSB.
* Each bit has one switch at its bottom plates, all of one size.
.subckt gf_trim_bank top e0 e1 e2 e3 e4 e5 eh vss

* half LSB
xsh bh eh vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xch_0 top bh cap_cmim w=1.355u l=1.355u

* bit 0
xs0 b0 e0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xc0_0 top b0 cap_cmim w=1.88u l=1.88u

* bit 1
xs1 b1 e1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xc1_0 top b1 cap_cmim w=1.88u l=1.88u
xc1_1 top b1 cap_cmim w=1.88u l=1.88u

* bit 2
xs2 b2 e2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xc2_0 top b2 cap_cmim w=1.88u l=1.88u
xc2_1 top b2 cap_cmim w=1.88u l=1.88u
xc2_2 top b2 cap_cmim w=1.88u l=1.88u
xc2_3 top b2 cap_cmim w=1.88u l=1.88u

* bit 3
xs3 b3 e3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xc3_0 top b3 cap_cmim w=5.41u l=5.41u

* bit 4
xs4 b4 e4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xc4_0 top b4 cap_cmim w=5.41u l=5.41u
xc4_1 top b4 cap_cmim w=5.41u l=5.41u

* bit 5
xs5 b5 e5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xc5_0 top b5 cap_cmim w=5.41u l=5.41u
xc5_1 top b5 cap_cmim w=5.41u l=5.41u
xc5_2 top b5 cap_cmim w=5.41u l=5.41u
xc5_3 top b5 cap_cmim w=5.41u l=5.41u
.ends

* One delay line. The selector feeds s1 with the true input (select low) or its
* complement (select high), so that s1 delays the rising edge of the input at a
* positive code and the falling edge at a negative one, and s2 the other edge.
* Each slow node drives one inverter alone, so that no selector loads it and
* the selector sees sharp edges. The second selector restores the polarity, and
* the last two inverters give the complement and the output. Banks c (on s1)
* and h (on s2) have the same plates and switches, so both slow nodes carry the
* same load at code 0.
.subckt gf_trim_line in in_b out out_b sel sel_b c0 c1 c2 c3 c4 c5 ch h0 h1 h2 h3 h4 h5 hh vdd vss
xm1 in in_b sel sel_b x vdd vss gf_mux2

* slow edge of the input rising at a positive code
xs1 x a vdd vss gf_starve
xbc a c0 c1 c2 c3 c4 c5 ch vss gf_trim_bank
xi1 a a1 vdd vss gf_inv
xi2 a1 a2 vdd vss gf_inv

* slow edge of the input falling at a positive code
xs2 a2 b vdd vss gf_starve
xbh b h0 h1 h2 h3 h4 h5 hh vss gf_trim_bank
xi3 b b_b vdd vss gf_inv
xi6 b_b b_s vdd vss gf_inv

* polarity back and the outputs
xm2 b_s b_b sel sel_b y vdd vss gf_mux2
xi4 y out_b vdd vss gf_inv
xi5 out_b out vdd vss gf_inv

* No fixed plates: the extracted wiring of each slow node, about 30 fF, already
* dilutes the first charge that the stack's channel takes (design notes, Chain
* delay with the trim delay).

* wire loads
cwx x vss 1f
cwa a vss 3f
cwb b vss 3f
cwa1 a1 vss 1f
cwa2 a2 vss 1f
cwbb b_b vss 1f
cwbs b_s vss 1f
cwy y vss 1f
.ends

.subckt gf_trim_delay p pb n nb pd pbd nd nbd trim6 trim5 trim4 trim3 trim2 trim1 trim0 half vdd vss

* sign: trim6 high is a negative code
xis trim6 sb vdd vss gf_inv

* A positive code delays p rising and n falling, so the code's bank is on s1 of
* chain p and on s2 of chain n, and the half capacitor on the other stage.
xlp p pb pd pbd trim6 sb trim0 trim1 trim2 trim3 trim4 trim5 vss vss vss vss vss vss vss half vdd vss gf_trim_line
xln n nb nd nbd trim6 sb vss vss vss vss vss vss half trim0 trim1 trim2 trim3 trim4 trim5 vss vdd vss gf_trim_line

* wire loads
cwsb sb vss 10f
.ends
