# Logic bench: hand-written cases at the ends of the reach
# offsets in I_u for steps 0, 1, 2, 3; the reach is |offset| < 256 - |comparator_offset|

[[case]]
name = "edge high, comparator +12"
offsets = [243.0, -243.0, 243.0, -243.0]
comparator_offset = 12.0
start_step = 0
seed = 9001

[[case]]
name = "edge high, comparator -12"
offsets = [-243.0, 243.0, -243.0, 243.0]
comparator_offset = -12.0
start_step = 3
seed = 9002

[[case]]
name = "no offset, no comparator offset"
offsets = [0.0, 0.0, 0.0, 0.0]
comparator_offset = 0.0
start_step = 1
seed = 9003

[[case]]
name = "offsets on code boundaries"
offsets = [2.0, -2.0, 4.0, 1.0]
comparator_offset = 0.0
start_step = 2
seed = 9004

[[case]]
name = "one offset for every step"
offsets = [-100.5, -100.5, -100.5, -100.5]
comparator_offset = 5.3
start_step = 3
seed = 9005

[[case]]
name = "largest steps between steps"
offsets = [230.0, -230.0, 230.0, -230.0]
comparator_offset = -7.7
start_step = 1
seed = 9006
