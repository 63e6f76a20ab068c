# ------------------------------------------------------------------------------
# agreement.py  model against transistors on the same decisions
# ------------------------------------------------------------------------------

from model.measure import MeasureError, as_bits, as_samples


def sampling_margin_mv(latch_mv, bits) -> float:
    """Worst-case opening at the latch input: lowest input for a sent one less highest for a sent zero."""
    latch_mv = as_samples(latch_mv, "latch_mv")
    bits = as_bits(bits, "bits")
    if latch_mv.size != bits.size:
        raise MeasureError(f"{latch_mv.size} latch inputs against {bits.size} bits")
    ones, zeros = latch_mv[bits == 1], latch_mv[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError(f"{ones.size} ones and {zeros.size} zeros sent, need both")
    return float(ones.min() - zeros.max())


def margin_error_pct(transistor_mv, model_mv, bits) -> float:
    """Model's sampling margin against the transistors', in percent of the transistors'.

    Both runs must hold exactly the same decisions: the same bits, codes,
    offsets and slices, with the model run free of noise and jitter.
    """
    transistor = sampling_margin_mv(transistor_mv, bits)
    model = sampling_margin_mv(model_mv, bits)
    if not transistor > 0:
        raise MeasureError(f"the transistor eye is shut ({transistor:.3f} mV), so no margin compares")
    return float(100.0 * abs(model - transistor) / transistor)

