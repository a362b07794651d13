* body_effect.sp   gm/gmb of one bulk-driven input side
* ----------------------------------------------------------------------------
* body_effect.sp   gm/gmb of one bulk-driven input side
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ one side
* two thick-oxide 25 um2 units at 7.5 uA, gate at 0 V, drain held at 0.15 V
XUA     D 0 S W sg13_hv_pmos w=50u l=0.5u ng=5
XUB     D 0 S W sg13_hv_pmos w=50u l=0.5u ng=5
ITAIL   0 S 7.5u
VDRAIN  D 0 0.15
VWELL   W 0 0
VSUPPLY VDD 0 {vdd}

* ------------------------------------------------------------ well at ground, mid-supply and supply
.control
op
let supply_value = v(vdd)
set supply = "$&supply_value"

alter vwell dc = 0
op
let gm = 2 * @n.xua.nsg13_hv_pmos[gm]
let gmb = 2 * @n.xua.nsg13_hv_pmos[gmb]
let ratio = gm / gmb
let gm_over_i = gm / 7.5u
let source = v(s)
echo "gm_gmb_well_ground = $&ratio"
echo "gm_i_well_ground = $&gm_over_i"
echo "source_v_well_ground = $&source"

alter vwell dc = 0.6
op
let gm = 2 * @n.xua.nsg13_hv_pmos[gm]
let gmb = 2 * @n.xua.nsg13_hv_pmos[gmb]
let ratio = gm / gmb
let gm_over_i = gm / 7.5u
let source = v(s)
echo "gm_gmb_well_mid = $&ratio"
echo "gm_i_well_mid = $&gm_over_i"
echo "source_v_well_mid = $&source"

alter vwell dc = $supply
op
let gm = 2 * @n.xua.nsg13_hv_pmos[gm]
let gmb = 2 * @n.xua.nsg13_hv_pmos[gmb]
let ratio = gm / gmb
let gm_over_i = gm / 7.5u
let source = v(s)
echo "gm_gmb_well_supply = $&ratio"
echo "gm_i_well_supply = $&gm_over_i"
echo "source_v_well_supply = $&source"
.endc
