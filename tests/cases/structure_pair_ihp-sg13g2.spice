* pair: input of tests/test_structure.py, drawn by tests/structure_layouts.py (PAIR_ROWS)
.subckt pair da db ga gb bias vss
XM1 da ga tail vss sg13_lv_nmos w=4u l=0.5u ng=2
XM2 db gb tail vss sg13_lv_nmos w=4u l=0.5u ng=2
XMT tail bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMD1 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMD2 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMD3 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMD4 vss vss vss vss sg13_lv_nmos w=2u l=0.5u ng=1
.ends pair
