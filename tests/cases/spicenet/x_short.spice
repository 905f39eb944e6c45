* x_short: an X line with one token after the name.
.subckt a x y
x1 cell
.ends
