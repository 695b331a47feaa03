"""Sizing and sign-off of a pipelined ADC front stage on SKY130."""
