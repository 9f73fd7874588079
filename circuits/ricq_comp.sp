* ==============================================================================
* ricq_comp.sp    StrongARM comparator with input swap and held output
* ==============================================================================

.subckt ricq_comp vdd vss clk swap in_p in_n dec

* Input swap
* The straight path is PMOS and the crossed path NMOS, so that swap needs no
* inverse. Both conduct at the detector common mode of about 0.6 V.
xsw_pa   gate_a  swap    in_p   in_p  sg13_lv_pmos w=1u    l=0.13u ng=1   $ well on its source for a lower threshold
xsw_pb   gate_b  swap    in_n   in_n  sg13_lv_pmos w=1u    l=0.13u ng=1   $ well on its source for a lower threshold
xsw_na   gate_a  swap    in_n   vss   sg13_lv_nmos w=4u    l=0.13u ng=2   $ near threshold at 0.6 V, wide to clear kickback
xsw_nb   gate_b  swap    in_p   vss   sg13_lv_nmos w=4u    l=0.13u ng=2   $ near threshold at 0.6 V, wide to clear kickback

* StrongARM latch
xmtail   tail    clk     vss    vss   sg13_lv_nmos w=16u   l=0.13u ng=8   $ matches the pair
xmin_a   mid_a   gate_a  tail   vss   sg13_lv_nmos w=16u   l=0.13u ng=8   $ four times the first area, worst of 8 seeds was 11.7 mV
xmin_b   mid_b   gate_b  tail   vss   sg13_lv_nmos w=16u   l=0.13u ng=8   $ four times the first area, worst of 8 seeds was 11.7 mV
xmn_a    out_a   out_b   mid_a  vss   sg13_lv_nmos w=8u    l=0.13u ng=4   $ half the pair
xmn_b    out_b   out_a   mid_b  vss   sg13_lv_nmos w=8u    l=0.13u ng=4   $ half the pair
xmp_a    out_a   out_b   vdd    vdd   sg13_lv_pmos w=8u    l=0.13u ng=4   $ half the pair
xmp_b    out_b   out_a   vdd    vdd   sg13_lv_pmos w=8u    l=0.13u ng=4   $ half the pair
xmpre_a  out_a   clk     vdd    vdd   sg13_lv_pmos w=4u    l=0.13u ng=2   $ resets in 0.2 ns
xmpre_b  out_b   clk     vdd    vdd   sg13_lv_pmos w=4u    l=0.13u ng=2   $ resets in 0.2 ns

* Output latch
* Set and reset are minimum width. Their gate charge depends on the held
* state, and a larger device makes the next decision favour a change.
xmset    dec     out_a   vdd    vdd   sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, overpowers xmhold_n
xmreset  dec_b   out_b   vdd    vdd   sg13_lv_pmos w=0.15u l=0.13u ng=1   $ minimum, overpowers xminv_n
xmhold_p dec     dec_b   vdd    vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ drives the logic input high
xmhold_n dec     dec_b   vss    vss   sg13_lv_nmos w=0.15u l=1u    ng=1   $ long, so that xmset wins
xminv_p  dec_b   dec     vdd    vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1   $ mirrors xmhold_p
xminv_n  dec_b   dec     vss    vss   sg13_lv_nmos w=0.15u l=1u    ng=1   $ long, so that xmreset wins

.ends ricq_comp
