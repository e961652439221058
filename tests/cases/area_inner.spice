* one instance of a library cell
.subckt area_inner A B
xthree A B B area_box
.ends area_inner
