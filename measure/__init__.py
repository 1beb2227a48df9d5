"""Waveform measurements for the kosa-rms benches."""
