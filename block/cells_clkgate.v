// the library has no latch; the library has no clock gate; a gated clock fails mapping
