* 50 ohm port
.subckt port src p

* noiseless, so that noise is referred to a 290 K source in the post script
rport src p 50 noisy=0
.ends port
