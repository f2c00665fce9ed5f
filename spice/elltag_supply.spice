* elltag_supply
.subckt elltag_supply RFP RFN VRECT VREG EN PG VSS

* Rectifier and matching capacitor
* Cm 9 x 9 um with Lm 115 nH from a grid on the extracted core in the rect
* bench (tt 22.8 uA, slow 18.0 uA, fast 23.3 uA at -10 dBm).
XRECT RFP RFN VRECT VSS rect_core
XCM RFP RFN sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* Storage capacitor, 2 nF
XCS VRECT VSS sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000

* Limiter and regulator
* The limiter loop is closed here, where its loop bench breaks it
XLIM VRECT VSS LIM_GATE LIM_GATE limiter
XREG VRECT VREG EN PG VSS regulator

* Wire load estimates
* Plain capacitors for routing that is not drawn yet, 0.1 fF/um of metal.
CW_RFP RFP VSS 15f
CW_RFN RFN VSS 15f
CW_VRECT VRECT VSS 100f
CW_VREG VREG VSS 80f
CW_EN EN VSS 20f
.ends elltag_supply
