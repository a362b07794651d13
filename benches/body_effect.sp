* body_effect.sp   gm/gmb of one bulk-driven input side
* ----------------------------------------------------------------------------
* body_effect.sp   gm/gmb of one bulk-driven input side
* ----------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2

* ------------------------------------------------------------ one side
* two 25 um2 units at 10 uA, gate at 0 V, drain held at 0.1 V
XUA     D 0 S W sg13_lv_pmos w=25u l=1u ng=5
XUB     D 0 S W sg13_lv_pmos w=25u l=1u ng=5
ITAIL   0 S 10u
VDRAIN  D 0 0.1
VWELL   W 0 0

.control
foreach well 0 0.6 1.08 1.2 1.32
  alter vwell dc=$well
  op
  let gm = 2 * @n.xua.nsg13_lv_pmos[gm]
  let gmb = 2 * @n.xua.nsg13_lv_pmos[gmb]
  let ratio = gm / gmb
  let gm_over_i = gm / 10u
  let source = v(s)
  echo "well $well: gm/gmb $&ratio gm/I $&gm_over_i source $&source"
end
.endc
