// typical figures at tt, fast mode at 1.08 V and low mode at 0.72 V, held until the block benches write each corner's own file

// read path
localparam real REQUEST_FAST = 0.45;
localparam real REQUEST_LOW = 1.8;
localparam real DECODER_FAST = 0.55;
localparam real DECODER_LOW = 2.2;
localparam real CUTOFF_FAST = 0.25;
localparam real CUTOFF_LOW = 1.0;
localparam real WORDLINE_FAST = 0.35;
localparam real WORDLINE_LOW = 1.4;
localparam real BITLINE_FAST = 1.1;
localparam real BITLINE_LOW = 4.4;
localparam real SENSE_FAST = 0.55;
localparam real SENSE_LOW = 2.2;

// timer
localparam real DUMMY_FAST = 0.15;
localparam real DUMMY_LOW = 0.6;
localparam real CHAIN_FAST = 3.5;
localparam real CHAIN_LOW = 19.0;

// write and restore
localparam real DRIVER_FAST = 0.3;
localparam real DRIVER_LOW = 1.2;
localparam real WRITE_FAST = 0.6;
localparam real WRITE_LOW = 2.4;
localparam real RESTORE_FAST = 0.4;
localparam real RESTORE_LOW = 1.6;

// wake
localparam real HEADER_WAKE_FAST = 4.5;
localparam real HEADER_WAKE_LOW = 16.0;
localparam real LINE_WAKE_FAST = 2.5;
localparam real LINE_WAKE_LOW = 8.0;
localparam real CORE_WAKE_FAST = 0.6;
localparam real CORE_WAKE_LOW = 2.4;
