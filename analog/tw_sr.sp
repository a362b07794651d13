* ----------------------------------------------------------------------------
* tw_sr.sp   NOR set-reset latch with output buffer
* ----------------------------------------------------------------------------

.subckt tw_sr VDD VSS S R PD Q

* ---------------------------------------------------------------- latch

* QI = nor(R, QB, PD)
XQI_P1   QIM1  R     VDD    VDD  sg13_lv_pmos w=2u    l=0.13u ng=2
XQI_P2   QIM2  PD    QIM1   VDD  sg13_lv_pmos w=1u    l=0.13u
XQI_P3   QI    QB    QIM2   VDD  sg13_lv_pmos w=1u    l=0.13u
XQI_N1   QI    R     VSS    VSS  sg13_lv_nmos w=1u    l=0.13u
XQI_N2   QI    PD    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XQI_N3   QI    QB    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u

* QB = nor(S, QI)
XQB_P1   QBM   S     VDD    VDD  sg13_lv_pmos w=2u    l=0.13u ng=2
XQB_P2   QB    QI    QBM    VDD  sg13_lv_pmos w=2u    l=0.13u ng=2
XQB_N1   QB    S     VSS    VSS  sg13_lv_nmos w=1u    l=0.13u
XQB_N2   QB    QI    VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u

* ---------------------------------------------------------------- output

* 20 fF load
XOUT_N   Q     QB    VSS    VSS  sg13_lv_nmos w=1.5u  l=0.13u
XOUT_P   Q     QB    VDD    VDD  sg13_lv_pmos w=3u    l=0.13u ng=2

.ends tw_sr
