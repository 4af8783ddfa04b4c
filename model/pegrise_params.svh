// budget figures of the architecture at tt, until the model bench writes this file from its block runs
parameter real vdd_v = 1.8;
parameter real clock_gate_ns = 0.3;
parameter real clock_buffer_ns = 0.3;
parameter real wlen_ns = 0.5;
parameter real replica_ns = 0.5;
parameter real sae_chain_ns = 0.9;
parameter real latch_ns = 0.4;
parameter real output_ns = 0.6;
parameter real wordline_ns = 0.5;
parameter real bitline_lag_ns = 0.0;
parameter real bitline_rate_mv_per_ns = 300.0;
parameter real wlen_width_ns = 3.0;
