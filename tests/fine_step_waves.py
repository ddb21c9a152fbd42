"""Stand-in waves of the fine-step deck: two rings, one of them stepped."""

import math

import numpy as np

from hull_chime import fine_step

F0 = 3.2e9
STEP_AT = fine_step.STEP_AT_S


def answer(t, tau, wrong):
    """Share of the final change at time t after the step: 1 - (1 + wrong) exp(-t / tau)."""
    t = np.maximum(np.asarray(t, dtype=float), 0.0)
    return np.where(t > 0, 1 - (1 + wrong) * np.exp(-t / tau), 0.0)


def phase_gain(t, tau, wrong):
    """Integral of answer() from the step to t, in seconds."""
    t = np.maximum(np.asarray(t, dtype=float), 0.0)
    return t - (1 + wrong) * tau * (1 - np.exp(-t / tau))


def write(folder, step_hz=-0.9e6, tau=5e-9, wrong=0.0, stop=60e-9, swap=False, parted=0.0):
    t = np.arange(6e-9, stop, 1 / (50 * F0))
    held = F0 * t
    stepped = held + step_hz * phase_gain(t - STEP_AT, tau, wrong) + parted * (t < STEP_AT)
    if swap:
        held, stepped = stepped, held
    columns = [1.6 + 0.15 * np.sin(2 * math.pi * stepped), 1.6 - 0.15 * np.sin(2 * math.pi * stepped),
               1.6 + 0.15 * np.sin(2 * math.pi * held), 1.6 - 0.15 * np.sin(2 * math.pi * held)]
    lines = ["time v(soutp) v(soutn) v(houtp) v(houtn)"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(t, *columns)]
    (folder / "fine_step_run.txt").write_text("\n".join(lines) + "\n")
    return folder
