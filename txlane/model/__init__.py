"""Bit-by-bit model of the lane, fed by block simulations at each corner."""
