* ring_p_follower by hand, follower_n in a p+ ring that also takes its body taps
.subckt ring_p_follower D G S R
Xfollower_n D G S R follower_n
.ends ring_p_follower
