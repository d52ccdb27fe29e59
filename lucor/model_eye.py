from pathlib import Path

import numpy as np

from lucor import decks, model

EYE_BINARY = model.ROOT / "build" / "model" / "lucor_eye_tb" / "Vlucor_eye_tb"
PS = 1e-12


class ModelEyeError(model.ModelError):
    pass


def read_columns(path, columns):
    """Rows of a whitespace table with '#' comments, as a float array of the given width."""
    path = Path(path)
    if not path.is_file():
        raise ModelEyeError(f"{path.name}: the model wrote no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ModelEyeError(f"{path.name}:{number}: not a number in '{line}'")
        if len(values) != columns:
            raise ModelEyeError(f"{path.name}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise ModelEyeError(f"{path.name}: no rows")
    return np.array(rows)


def sent_bits(table, ui):
    """Bits and the time the first left, from the model transmitter's record; the spacing must be one UI."""
    starts, bits = table[:, 0] * PS, table[:, 1]
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelEyeError("the sent record holds a bit that is neither 0 nor 1")
    if starts.size > 1 and np.max(np.abs(np.diff(starts) - ui)) > 1e-15:
        raise ModelEyeError("the model transmitter's bits are not one UI apart")
    return [int(bit) for bit in bits], float(starts[0])


def slicer_waveform(env, params, channel, count, run_after):
    """Time, slicer-input difference, bits sent and first bit's start from the model at these parameters.

    run rises run_after seconds after the first bit leaves, as it does in the transistor lane.
    """
    if not EYE_BINARY.is_file():
        raise ModelEyeError(f"no eye harness at {EYE_BINARY.relative_to(model.ROOT)}; run make model")
    folder = Path(env["SIGNOFF_DIR"])
    wave, sent = folder / f"model_eye_{channel}.txt", folder / f"model_sent_{channel}.txt"
    model.run_binary([str(EYE_BINARY), f"+params={params}", f"+seed={model.SEED}", f"+channel={channel}",
                      f"+bits={count}", f"+run_after_ps={run_after / PS:.3f}", f"+wave={wave}", f"+sent={sent}"],
                     folder, f"model_eye_{channel}")
    trace = read_columns(wave, 2)
    bits, t_start = sent_bits(read_columns(sent, 2), decks.UI)
    if len(bits) != count:
        raise ModelEyeError(f"the model sent {len(bits)} bits, not {count}")
    return trace[:, 0] * PS, trace[:, 1], bits, t_start


def width_error_pct(model_ui, transistor_ui):
    """Model eye width against the transistors', in per cent of the transistors'."""
    if not transistor_ui > 0:
        raise ValueError(f"transistor eye width {transistor_ui} UI leaves nothing to compare with")
    if not model_ui >= 0:
        raise ValueError(f"model eye width {model_ui} UI is not a width")
    return 100.0 * abs(model_ui - transistor_ui) / transistor_ui
