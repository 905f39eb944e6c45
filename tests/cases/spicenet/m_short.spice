* m_short: an M line with four tokens after the name.
.subckt a d g s
m1 d g s nch
.ends
