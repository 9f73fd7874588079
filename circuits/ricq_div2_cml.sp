* ==============================================================================
* ricq_div2_cml.sp    CML master-slave divide-by-two
* ==============================================================================

* A stage of a given ratio takes 1/ratio of the first stage's tail current
* into loads ratio times larger, so the swing is kept and its own oscillation
* falls with its clock. The latch pairs keep their width, so gm R rises with
* ratio. The second and third stages both take ratio 2, which gives the
* converter behind the third stage twice the input slew of ratio 4. hold
* widens the cross-coupled pairs. At ratio 2 and hold 1 the third stage
* stayed balanced and never divided at ff, 125 C and 1.14 V.
.subckt ricq_div2_cml vdd vss en vbn_cml ck_p ck_n q_p q_n ratio=1 hold=1

* Clock coupling and gate bias
* The clock is AC-coupled and re-biased to 0.9 V, so the clock pair has the
* same bias behind the buffer (1.0 V common mode) as behind a latch (0.9 V).
* The first stage then divides to 10 GHz instead of 9.5 GHz.
* With en low the divider's foot opens and vb rises to vdd.
xcc_p   ck_p  cg_p  cap_cmim w=8.2u l=8.2u          $ 100 fF, passes 80 % of the clock
xcc_n   ck_n  cg_n  cap_cmim w=8.2u l=8.2u          $ as xcc_p
xrb_p   cg_p  vb    vss rppd w=0.5u l=15u  b=0      $ 8 kOhm, 160 MHz high-pass with xcc_p
xrb_n   cg_n  vb    vss rppd w=0.5u l=15u  b=0      $ as xrb_p
xrt     vdd   vb    vss rppd w=0.5u l=24u  b=0      $ vb = 0.9 V with xrs, 24 uA
xrs     vb    foot  vss rppd w=0.5u l=72u  b=0      $ 37 kOhm
xfoot   foot  en    vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ off with en low, 8 mV at 24 uA moves vb 2 mV
xcb     vb    vss   cap_cmim w=6u l=6u              $ 54 fF, 0.5 ns time constant

* Master latch, transparent while ck_p is high
* xrm_n is 3 % longer than xrm_p. The offset moves the operating point off
* the metastable state, in which a symmetric divider sat for 2 ns in a
* transient started from the operating point.
xrm_p   vdd   m_p   vss rppd w=1u l={5.1u*ratio}  b=0    $ 1.4 kOhm x ratio, 0.6 V settled swing
xrm_n   vdd   m_n   vss rppd w=1u l={5.25u*ratio} b=0    $ start-up offset
xmd_p   m_n   q_n   md    vss sg13_lv_nmos w=6u  l=0.13u ng=2   $ 73 uA/um steered, first stage divides to 10 GHz
xmd_n   m_p   q_p   md    vss sg13_lv_nmos w=6u  l=0.13u ng=2   $ as xmd_p
xmx_p   m_n   m_p   mx    vss sg13_lv_nmos w={6u*hold} l=0.13u ng={2*hold}   $ gm R = 1.6 with half the tail current at hold 1
xmx_n   m_p   m_n   mx    vss sg13_lv_nmos w={6u*hold} l=0.13u ng={2*hold}   $ as xmx_p
xmc_d   md    cg_p  mt    vss sg13_lv_nmos w={6u/ratio} l=0.13u ng=2   $ 20 fF / ratio clock load, same current density
xmc_x   mx    cg_n  mt    vss sg13_lv_nmos w={6u/ratio} l=0.13u ng=2   $ as xmc_d
xmt     mt    vbn_cml vss vss sg13_lv_nmos w={20u/ratio} l=0.5u ng=4 $ 0.5 mA / ratio at 25 uA/um

* Slave latch, transparent while ck_n is high
xrs_p   vdd   q_p   vss rppd w=1u l={5.1u*ratio}  b=0    $ as xrm_p
xrs_n   vdd   q_n   vss rppd w=1u l={5.1u*ratio}  b=0    $ as xrm_p
xsd_p   q_n   m_p   sd    vss sg13_lv_nmos w=6u  l=0.13u ng=2   $ as xmd_p
xsd_n   q_p   m_n   sd    vss sg13_lv_nmos w=6u  l=0.13u ng=2   $ as xmd_p
xsx_p   q_n   q_p   sx    vss sg13_lv_nmos w={6u*hold} l=0.13u ng={2*hold}   $ as xmx_p
xsx_n   q_p   q_n   sx    vss sg13_lv_nmos w={6u*hold} l=0.13u ng={2*hold}   $ as xmx_p
xsc_d   sd    cg_n  st    vss sg13_lv_nmos w={6u/ratio} l=0.13u ng=2   $ as xmc_d
xsc_x   sx    cg_p  st    vss sg13_lv_nmos w={6u/ratio} l=0.13u ng=2   $ as xmc_d
xst     st    vbn_cml vss vss sg13_lv_nmos w={20u/ratio} l=0.5u ng=4 $ as xmt

* Wire loads
cwq_p   q_p   vss 3f
cwq_n   q_n   vss 3f

.ends ricq_div2_cml
