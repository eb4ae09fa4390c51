* Kalora bias distributor
.subckt kalora_bias IBIAS VBP VCP VBN VCN VDDA VSS

* input diodes: IBIAS is sunk by a stacked pair, the top one gives a cascode gate
* that needs no other branch, so no start-up circuit is required
xn_in_top IBIAS IBIAS nref VSS sg13_hv_nmos w=2u l=2u ng=1
xn_in_bot nref nref VSS VSS sg13_hv_nmos w=2u l=2u ng=1  ; nMOS unit, 5 uA

* pMOS reference, 20 tail units at 5 uA
xn_pref_bot npref nref VSS VSS sg13_hv_nmos w=2u l=2u ng=1
xn_pref_top VBP IBIAS npref VSS sg13_hv_nmos w=2u l=2u ng=1
xp_pref_top VBP VCP ppref VDDA sg13_hv_pmos w=40u l=2u ng=20
xp_pref_bot ppref VBP VDDA VDDA sg13_hv_pmos w=40u l=4u ng=20  ; 20 of the buffer's tail units

* pMOS cascode gate, 2.5 uA into a long diode
xn_vcp_bot nvcp nref VSS VSS sg13_hv_nmos w=1u l=2u ng=1
xn_vcp_top VCP IBIAS nvcp VSS sg13_hv_nmos w=1u l=2u ng=1
xp_vcp VCP VCP VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1  ; puts the top mirror and tail units about 0.14 V over Vdsat

* nMOS cascode gate, 2.5 uA into a long diode
xp_vcn_bot pvcn VBP VDDA VDDA sg13_hv_pmos w=20u l=4u ng=10
xp_vcn_top VCN VCP pvcn VDDA sg13_hv_pmos w=20u l=2u ng=10
xn_vcn VCN VCN VSS VSS sg13_hv_nmos w=1u l=4.5u ng=1  ; fold nodes midway between sink and cascode saturation at fast_hot

* nMOS reference, low-voltage cascode diode at 5 uA
xp_nref_bot pnref VBP VDDA VDDA sg13_hv_pmos w=40u l=4u ng=20
xp_nref_top VBN VCP pnref VDDA sg13_hv_pmos w=40u l=2u ng=20
xn_nref_top VBN VCN nnref VSS sg13_hv_nmos w=10u l=1u ng=2  ; like the buffer's nMOS cascode, so nnref sits at the fold level
xn_nref_bot nnref VBN VSS VSS sg13_hv_nmos w=16u l=4u ng=1  ; the buffer's sink unit

* estimated wire loads
cw_vbp VBP VSS 20f
cw_vcp VCP VSS 20f
cw_vbn VBN VSS 20f
cw_vcn VCN VSS 20f
.ends kalora_bias
