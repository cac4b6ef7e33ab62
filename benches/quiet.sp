* Test mode off: test inputs and the slicer clock held low through 1 kohm
vquiet quiet 0 0
rtest_en test_en quiet 1k
rinj_p inj_p quiet 1k
rinj_n inj_n quiet 1k
rclk clk_slice quiet 1k

* the tester leaves the test reference off
ritest itest quiet 1meg
