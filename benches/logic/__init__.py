"""The control logic's cocotb bench and its cold-start entry point."""
