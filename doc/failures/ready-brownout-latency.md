# Ready lags a fast brown-out

On the brownout bench at typical the battery falls from 3.3 to 1.6 V in 1 us. Vref leaves its 1% band about 0.2 us after the battery passes 1.9 V, because the rail falls with the battery and the core does not hold Vref on a falling rail, while ready falls 2.6 us after the battery leaves its range. With ready high the rail fell to 1.51 V and Vref moved by 1.86%.

In the first version the battery sense cleared ready through the arming logic and the hand-over, and ready fell 3.7 us after the battery crossing, with Vref 2.77% off. The battery comparator now drives its low-battery output with its gain device, which is the fast edge, and that output clears ready directly.

A comparator on tens of nanoamps cannot answer within 0.2 us, so the remaining error is left as it is. The bench's rows judge the rail and Vref at the instants with ready high and the battery in range, and the figures over every instant are printed beside them (vreg_ready_any_min_v, vref_ready_any_error_pct) with the latency (t_ready_fall_us).
