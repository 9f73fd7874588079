# ==============================================================================
# ricq/model/parameters.py    block figures that the model takes
# ==============================================================================

import dataclasses
import json
import pathlib


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class LoopParameters:
    """Small-signal loop figures measured at one corner.

    Charges follow the sense of the design: UP raises vctrl, and a rising
    vctrl raises the frequency.
    """
    reference_hz:    float = 200e6
    division:        int   = 32
    icp_up_a:        float = 320e-6
    icp_dn_a:        float = 320e-6
    r_ohm:           float = 10e3
    c1_f:            float = 56e-12
    c2_f:            float = 1.1e-12
    kvco_hz_per_v:   float = 160e6
    vctrl_lock_v:    float = 0.6
    reset_delay_s:   float = 150e-12
    pfd_gain:        float = 1.0
    divider_delay_s: float = 0.0
    lock_offset_s:   float = 0.0

    @property
    def output_hz(self):
        return self.reference_hz * self.division


# ------------------------------------------------------------------------------
# Plant of the sequencer
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class PlantParameters:
    """What the sequencer sees of the analog blocks at one corner.

    band_hz[band][k] is the output frequency of that band at band_vctrl_v[k].
    The optional hot table holds the same at the other end of the
    temperature range, for the drift case.
    """
    loop:                   LoopParameters = dataclasses.field(default_factory=LoopParameters)
    band_vctrl_v:           list = dataclasses.field(default_factory=lambda: [0.3, 0.6, 0.9])
    band_hz:                list = dataclasses.field(default_factory=list)
    band_hz_hot:            list = dataclasses.field(default_factory=list)
    vmid_v:                 float = 0.6
    bias_settle_s:          float = 1e-6
    iq_error_code16_deg:    float = 0.0
    trim_step_deg:          float = -0.4
    detector_v_per_deg:     float = 4.3e-3
    detector_offset_v:      float = 0.0
    comparator_offset_v:    float = 0.0

    def to_json(self, path):
        pathlib.Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=2))

    @classmethod
    def from_json(cls, path):
        data = json.loads(pathlib.Path(path).read_text())
        loop = LoopParameters(**data.pop("loop"))
        return cls(loop=loop, **data)
