* mim unit with a dummy edge of four strips on the same bottom plate
.subckt kaktil_mim_w25p81_l25p81 TOP BOT DUM
XC1 TOP BOT cap_cmim w=25.81u l=25.81u
XCD0 DUM BOT cap_cmim w=32.73u l=1.7u
XCD1 DUM BOT cap_cmim w=32.73u l=1.7u
XCD2 DUM BOT cap_cmim w=1.7u l=28.13u
XCD3 DUM BOT cap_cmim w=1.7u l=28.13u
.ends
