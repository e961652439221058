* two instances of a library cell and one of the block below
.subckt area_blocks A B VSS
xone A B VSS area_box
xtwo B VSS VSS area_box
xbias A B area_inner
.ends area_blocks
