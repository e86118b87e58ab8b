import numpy as np

F_REF = 625e6
NDIV = 24
STEP = 2e-12
KEEP = 5                     # every fifth point goes into the record


def phase_step(cycles=40, start_error=150e-12, icp=200e-6, kvco=500e6, rfeed=5e3,
               cvar=1.2e-12, r1=6e3, c1=80e-12, c2=0.2e-12, r3=1e3, c3=1e-12,
               enable=2e-9, vctrl0=0.6):
    """Charge-pump loop with an ideal PFD, from a feedback late by start_error."""
    period = 1 / F_REF
    ref_edges = enable + 0.3 * period + period * np.arange(cycles + 2)
    stop = ref_edges[cycles] + 0.5 * period
    f0 = NDIV * F_REF

    # VCO phase in cycles, set so that the first feedback edge is start_error late
    phase = -f0 * (ref_edges[0] + start_error) + NDIV
    v_zero = v_cp = v_ctrl = v_var = vctrl0
    up = down = False
    next_ref, next_fb = 0, 1
    times, vctrls, fb_edges = [], [], []

    for index in range(int(stop / STEP)):
        t = index * STEP
        if next_ref < len(ref_edges) and t >= ref_edges[next_ref]:
            up, next_ref = True, next_ref + 1
        frequency = f0 + kvco * (v_var - vctrl0)
        new_phase = phase + frequency * STEP
        if new_phase >= NDIV * next_fb:
            fb_edges.append(t + (NDIV * next_fb - phase) / frequency)
            down, next_fb = True, next_fb + 1
        phase = new_phase
        if up and down:
            up = down = False

        current = icp * (int(up) - int(down)) if t >= enable else 0.0
        i_r1 = (v_cp - v_zero) / r1
        i_r3 = (v_cp - v_ctrl) / r3
        i_feed = (v_ctrl - v_var) / rfeed
        v_cp += STEP * (current - i_r1 - i_r3) / c2
        v_zero += STEP * i_r1 / c1
        v_ctrl += STEP * (i_r3 - i_feed) / c3
        if cvar > 0:
            v_var += STEP * i_feed / cvar
        else:
            v_var = v_ctrl

        if index % KEEP == 0:
            times.append(t)
            vctrls.append(v_ctrl)

    return {"time": np.array(times), "vctrl": np.array(vctrls), "ref_edges": ref_edges[:cycles + 1],
            "fb_edges": np.array(fb_edges), "enable": enable, "ndiv": NDIV}
