* sabl_buf_1 cut short: the file ends before its .subckt line
XM0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
