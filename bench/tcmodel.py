#!/usr/bin/env python3
"""Current-bias mode on the model at the signoff corner: block runs at -40, 25 and 125 C, then the trim order, for the bench plate and for a magnet of -1200 ppm/K."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))

import frontend_run  # noqa: E402
import hall_tctrim  # noqa: E402
import hall_trim  # noqa: E402
import model_blocks  # noqa: E402
import tc_blocks  # noqa: E402
from frontend_run import RunError  # noqa: E402

TEMPERATURES = (("cold", hall_tctrim.COLD_C), ("room", hall_tctrim.ROOM_C), ("hot", hall_tctrim.HOT_C))
MAGNET_PPM = -1200.0
FIELD_MT = 10


class Model:
    """Sensitivity of the model in current mode, {gain code: mV/mT}, for the trim order."""

    def __init__(self, folder, blocks, magnet_ppm=0.0, plate_gain=1.0):
        self.folder = Path(folder)
        self.blocks = blocks
        self.magnet_ppm = magnet_ppm
        self.plate_gain = plate_gain
        self.runs = 0

    def __call__(self, temp, tc, rs, codes):
        self.runs += 1
        params = tc_blocks.write_params(self.folder / f"tc_model_{self.runs}.params", self.blocks, temp, tc, rs,
                                        self.magnet_ppm, self.plate_gain)
        points = model_blocks.run_sweep(params, self.folder, min(codes), max(codes), FIELD_MT, FIELD_MT)
        sens = hall_trim.model_sensitivities(points, FIELD_MT)
        return {code: sens[code] for code in codes}


def run_blocks(folder, header, netlist):
    """Block runs at the three temperatures side by side. Returns {temp: (params, curve)} and CPU seconds."""
    with ThreadPoolExecutor(max_workers=len(TEMPERATURES)) as pool:
        runs = {temp: pool.submit(tc_blocks.run_temperature, folder, header, netlist, name, temp,
                                  range(32) if temp == hall_tctrim.ROOM_C else (16,))
                for name, temp in TEMPERATURES}
        results = {temp: run.result() for temp, run in runs.items()}
    blocks = {temp: (params, curve) for temp, (params, curve, _) in results.items()}
    return blocks, sum(cpu for _, _, cpu in results.values())


def trimmed(model):
    """The trim order on the model, then its sensitivity at the three temperatures."""
    chosen = hall_tctrim.trim(model, model.magnet_ppm)
    gain = chosen["gain"]
    sens = {temp: model(temp, chosen["tc"], chosen["rs"], (gain,))[gain] for _, temp in TEMPERATURES}
    return chosen, sens


def main():
    try:
        header, netlist, folder = frontend_run.signoff_paths()
        frontend_run.write_spiceinit(folder, frontend_run.osdi_files())
        blocks, cpu = run_blocks(folder, header, netlist)
        print(f"blocks_cpu_s = {cpu:.1f}")
        for name, temp in TEMPERATURES:
            params = blocks[temp][0]
            print(f"plate_ma_{name} = {params['plate_current'] * 1e3:.5f}")
            print(f"vset_mv_{name} = {params[f'vset{tc_blocks.TC_NOMINAL}'] * 1e3:.4f}")
            print(f"a0_loop_{name} = {params['a0_loop']:.6f}")
            print(f"avg_gain_{name} = {params['avg_gain']:.5f}")
            print(f"inamp_gain16_{name} = {params['gain16']:.4f}", flush=True)

        figures = {}
        for label, magnet in (("plate", 0.0), ("magnet", MAGNET_PPM)):
            model = Model(folder, blocks, magnet)
            chosen, sens = trimmed(model)
            for key in ("rs", "tc", "gain"):
                print(f"{label}_{key}_code = {chosen[key]}")
            print(f"{label}_ratio_target = {chosen['target']:.6f}")
            for (code, ratio), which in zip(chosen["candidates"], ("first", "second")):
                print(f"{label}_tc_{which} = {code}")
                print(f"{label}_ratio_{which} = {ratio:.6f}")
            for name, temp in TEMPERATURES:
                print(f"{label}_sens_{name}_mv_per_mt = {sens[temp]:.5f}")
            figures[label] = hall_tctrim.sens_tc_pct(sens)
            print(f"{label}_model_runs = {model.runs}", flush=True)
    except (RunError, hall_tctrim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"sens_tc_model_pct = {figures['plate']:.4f}")
    print(f"sens_tc_magnet_pct = {figures['magnet']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
