* Diamble bench fixture

.include ports.sp
Xdut rf lo_p lo_n if_p if_n iref en vcc 0 diamble
