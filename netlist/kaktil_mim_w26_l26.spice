* mim unit with a dummy edge of four strips on the same bottom plate
.subckt kaktil_mim_w26_l26 TOP BOT DUM
XC1 TOP BOT cap_cmim w=26u l=26u
XCD0 DUM BOT cap_cmim w=32.92u l=1.7u
XCD1 DUM BOT cap_cmim w=32.92u l=1.7u
XCD2 DUM BOT cap_cmim w=1.7u l=28.32u
XCD3 DUM BOT cap_cmim w=1.7u l=28.32u
.ends
