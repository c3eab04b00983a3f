// the library has no latch; a latch in a design fails mapping
