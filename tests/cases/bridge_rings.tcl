gds read guard_frame.gds
load guard_frame

# metal1 from the n ring's tie across to the p ring's tie
box values 2 0.3 2.5 1.6
paint metal1

gds write guard_frame_bridged.gds
exit 0
