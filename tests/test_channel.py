# ------------------------------------------------------------------------------
# test_channel.py  channel model, SPICE ladder and bench transmitter
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from model import channel
from model.channel import ChannelError
from model.stimulus import pwl_points, pwl_source

TX = channel.ROOT / "benches" / "tx.spice"


# ------------------------------------------------------------------------------
# RLGC model
# ------------------------------------------------------------------------------

def test_model_loss_at_5ghz():
    assert channel.loss_db([5e9], channel.skin_coefficient())[0] == pytest.approx(14.0, abs=1e-6)
    # the pads alone cost a few tenths of a dB
    assert 0.2 < 14.0 - channel.loss_db([5e9], channel.skin_coefficient(), pads=False)[0] < 1.0


def test_dc_level_is_the_resistive_divider():
    divider = 100 / (100 + channel.R_DC * channel.LENGTH)
    assert channel.dc_level(0.8) == pytest.approx(0.8 * divider, rel=1e-3)
    assert channel.dc_level(0.4) == pytest.approx(channel.dc_level(0.8) / 2)


def test_pulse_response_is_causal_and_sums_to_dc():
    times, wave = channel.pulse_response(step=100e-12, duration=16e-9)
    peak = wave.max()
    arrival = channel.nominal_delay()
    assert np.max(np.abs(wave[times < arrival - 200e-12])) < 1e-3 * peak
    # one sample per UI adds up to a run of ones, less the tail beyond 16 ns
    assert 0.95 < wave.sum() / channel.dc_level() < 1.0


def test_pulse_response_steps_and_amplitude():
    coarse_times, coarse = channel.pulse_response(step=5e-12, duration=4e-9)
    fine_times, fine = channel.pulse_response(step=1e-12, duration=4e-9, amplitude=0.4)
    assert np.allclose(np.interp(coarse_times, fine_times, 2 * fine), coarse, atol=1e-3 * coarse.max())


def test_longer_bits_peak_higher():
    short = channel.pulse_response(ui=100e-12)[1].max()
    long = channel.pulse_response(ui=200e-12)[1].max()
    assert long > 1.3 * short


def test_cursors():
    peak_time, samples = channel.cursors()
    times, wave = channel.pulse_response(step=0.1e-12)
    assert samples[1] == pytest.approx(wave.max() / channel.dc_level(), rel=1e-6)
    assert peak_time == pytest.approx(times[np.argmax(wave)], abs=1e-15)
    assert samples[1] > samples[2] > samples[3] > samples[4] > 0
    assert 0 < samples[0] < samples[2]


@pytest.mark.parametrize("load", [75.0, 40.0])
def test_a_run_of_ones_settles_at_the_divider_into_the_load(load):
    # 1.6 V behind 50 ohm gives the 0.8 V swing into 50 ohm; the line adds its DC resistance
    line = channel.R_DC * channel.LENGTH
    settled = channel.dc_level(0.8) * channel.load_transfer(load)[0]
    assert settled.real == pytest.approx(2 * 0.8 * load / (50 + line + load), rel=1e-3)
    # the pulse carries the same DC gain: its area grows or shrinks with the divider
    _, matched = channel.pulse_response(step=1e-12, duration=16e-9)
    _, loaded = channel.pulse_response(step=1e-12, duration=16e-9, load=load)
    ratio = (load / (50 + line + load)) / (50 / (100 + line))
    assert loaded.sum() / matched.sum() == pytest.approx(ratio, rel=0.02)


def test_matched_load_and_no_track_stage_leave_the_pulse():
    times, plain = channel.pulse_response(step=1e-12)
    _, same = channel.pulse_response(step=1e-12, load=50.0, track=0.0)
    assert np.array_equal(plain, same)


def test_track_stage_smooths_without_moving_the_pulse():
    times, plain = channel.pulse_response(step=0.25e-12, duration=12e-9)
    _, short = channel.pulse_response(step=0.25e-12, duration=12e-9, track=10e-12)
    _, long = channel.pulse_response(step=0.25e-12, duration=12e-9, track=20e-12)
    # area and centroid are kept, the peak falls further for the longer time constant
    assert short.sum() == pytest.approx(plain.sum(), rel=1e-3)
    centroid = [np.sum(times * wave) / np.sum(wave) for wave in (plain, short, long)]
    assert centroid[1] == pytest.approx(centroid[0], abs=0.1e-12)
    assert centroid[2] == pytest.approx(centroid[0], abs=0.1e-12)
    assert plain.max() > short.max() > long.max()


def test_track_transfer_is_first_order():
    tau = 12e-12
    corner = 1 / (2 * np.pi * tau)
    h = channel.track_transfer([0.0, corner], tau)
    assert h[0] == pytest.approx(1.0)
    assert abs(h[1]) ** 2 == pytest.approx(0.5)
    # the advance cancels the stage's delay: no phase at low frequency
    low = channel.track_transfer([corner / 1000], tau)[0]
    assert abs(np.angle(low)) < 1e-6


@pytest.mark.parametrize("arguments", [dict(ui=0.0), dict(edge=-1e-12), dict(edge=90e-12),
                                       dict(step=0.0), dict(duration=20e-9), dict(load=0.0),
                                       dict(load=float("nan")), dict(track=-1e-12)])
def test_pulse_response_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        channel.pulse_response(**arguments)


# ------------------------------------------------------------------------------
# generated ladder
# ------------------------------------------------------------------------------

def test_committed_deck_is_current():
    # numbers may differ in their last digit between fitting libraries
    committed = channel.DECK.read_text().split()
    fresh = channel.deck_text(channel.ladder()).split()
    assert len(committed) == len(fresh)
    for old, new in zip(committed, fresh):
        old_key, _, old_value = old.rpartition("=")
        new_key, _, new_value = new.rpartition("=")
        assert old_key == new_key
        try:
            assert float(old_value) == pytest.approx(float(new_value), rel=1e-4, abs=0)
        except ValueError:
            assert old_value == new_value


def test_deck_holds_only_r_l_c_and_one_t():
    text = channel.DECK.read_text()
    body = text.split(".subckt channel in out ref", 1)[1].split(".ends", 1)[0]
    kinds = [line[0] for line in body.splitlines() if line and line[0] not in "*+"]
    assert set(kinds) == {"R", "L", "C", "T"} and kinds.count("T") == 1
    assert "rel=10" in text and "Generated by" in text


def test_ladder_loss_at_5ghz(tmp_path):
    freq, s21 = channel.ladder_s21(tmp_path, 5e9, 5e9, 1)
    assert freq[0] == pytest.approx(5e9)
    assert -20 * np.log10(abs(s21[0])) == pytest.approx(14.0, abs=0.3)


def test_ladder_pulse_matches_model(tmp_path):
    ladder_times, ladder_wave = channel.ladder_pulse(tmp_path)
    times, model = channel.pulse_response(step=0.5e-12, duration=6e-9, amplitude=1.0)
    ladder = np.interp(times, ladder_times, ladder_wave)
    peak = model.max()
    assert ladder.max() == pytest.approx(peak, rel=0.03)
    assert np.max(np.abs(ladder - model)) < 0.03 * peak


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(channel.shutil, "which", lambda name: None)
    with pytest.raises(ChannelError):
        channel.ladder_s21(tmp_path, 5e9, 5e9, 1)


def test_broken_deck_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt channel in out ref\nR1 in out\n.ends channel\n")
    with pytest.raises(ChannelError):
        channel.ladder_s21(tmp_path, 5e9, 5e9, 1, deck=broken)


# ------------------------------------------------------------------------------
# bench transmitter
# ------------------------------------------------------------------------------

def test_transmitter_levels_and_edges(tmp_path):
    sent = [1, 0, 0, 1, 1, 0]
    start, ui, vtx = 200e-12, 100e-12, 2.5
    deck = "\n".join([
        "* bench transmitter into 50 ohm per side",
        f".include {TX}",
        pwl_source("ctl", "ctl", "0", *pwl_points(sent, start)).rstrip(),
        f"Vtx vtx 0 {vtx}",
        "X1 ctl padp padn vtx 0 tx",
        "Rlp padp vtx 50",
        "Rln padn vtx 50",
        ".tran 0.5p 900p 0 0.5p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "linearize v(padp) v(padn)",
        "wrdata pads.txt v(padp) v(padn)",
        ".endc",
        ".end",
        "",
    ])
    output = channel.run_ngspice(deck, tmp_path, "tx", "pads.txt")
    data = channel.read_columns(output, 3)
    times, padp, padn = data[:, 0], data[:, 1], data[:, 2]

    centres = start + (np.arange(len(sent)) + 0.5) * ui
    high = np.array(sent) == 1
    assert np.allclose(np.interp(centres, times, padp), np.where(high, vtx, vtx - 0.4), atol=2e-3)
    assert np.allclose(np.interp(centres, times, padn), np.where(high, vtx - 0.4, vtx), atol=2e-3)

    # differential zero crossings at the bit boundaries, late only by the pad RC
    differential = padp - padn
    sign = differential > 0
    index = np.flatnonzero(sign[:-1] != sign[1:])
    crossings = times[index] - differential[index] * (times[index + 1] - times[index]) / (
        differential[index + 1] - differential[index])
    boundaries = start + ui * np.array([0, 1, 3, 5])
    assert crossings.size == boundaries.size
    assert np.all((crossings - boundaries > 0) & (crossings - boundaries < 10e-12))
