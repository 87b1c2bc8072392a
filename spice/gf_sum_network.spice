* gf_sum_network
.subckt gf_sum_network inp inn cmp xp xn vss
* Each leg is five 169.16 um rhigh segments (0.5 um wide, about 550 kOhm each), so
* R = 2.74 MOhm at typical and the twenty segments can be placed common-centroid.
* leg inp to xp
xa1 inp a1 vss rhigh w=0.5u l=169.16u
xa2 a1 a2 vss rhigh w=0.5u l=169.16u
xa3 a2 a3 vss rhigh w=0.5u l=169.16u
xa4 a3 a4 vss rhigh w=0.5u l=169.16u
xa5 a4 xp vss rhigh w=0.5u l=169.16u
* leg cmp to xp
xb1 cmp b1 vss rhigh w=0.5u l=169.16u
xb2 b1 b2 vss rhigh w=0.5u l=169.16u
xb3 b2 b3 vss rhigh w=0.5u l=169.16u
xb4 b3 b4 vss rhigh w=0.5u l=169.16u
xb5 b4 xp vss rhigh w=0.5u l=169.16u
* leg inn to xn
xc1 inn c1 vss rhigh w=0.5u l=169.16u
xc2 c1 c2 vss rhigh w=0.5u l=169.16u
xc3 c2 c3 vss rhigh w=0.5u l=169.16u
xc4 c3 c4 vss rhigh w=0.5u l=169.16u
xc5 c4 xn vss rhigh w=0.5u l=169.16u
* leg cmp to xn
xd1 cmp d1 vss rhigh w=0.5u l=169.16u
xd2 d1 d2 vss rhigh w=0.5u l=169.16u
xd3 d2 d3 vss rhigh w=0.5u l=169.16u
xd4 d3 d4 vss rhigh w=0.5u l=169.16u
xd5 d4 xn vss rhigh w=0.5u l=169.16u
.ends
