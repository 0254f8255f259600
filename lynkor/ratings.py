# ----------------------------------------------------------------------------
# ratings.py   voltage ratings of the kit's devices
# ----------------------------------------------------------------------------

# SG13G2 Process Specification, Sections 2.1 (NMOS), 2.2 (PMOS), 2.4 (HV-NMOS)
# and 2.5 (HV-PMOS). Each section rates VGS, the hv ones for gate lengths
# from a least value up, and gives the drain breakdown BVDSS. VDS is held to
# the VGS rating, which lies below the least breakdown of every kind (2.0 V
# lv NMOS, 2.2 V lv PMOS, 5.3 V hv NMOS and PMOS). The lv sections give no
# least length.

import dataclasses


@dataclasses.dataclass(frozen=True)
class MosRating:
    kind:       str
    vgs_v:      float
    vds_v:      float
    min_length: float
    section:    str


MOS_RATINGS = {
    "sg13_lv_nmos": MosRating("lv_nmos", 1.65, 1.65, 0.0, "2.1 NMOS"),
    "sg13_lv_pmos": MosRating("lv_pmos", 1.65, 1.65, 0.0, "2.2 PMOS"),
    "sg13_hv_nmos": MosRating("hv_nmos", 3.3,  3.3,  0.6, "2.4 HV-NMOS"),
    "sg13_hv_pmos": MosRating("hv_pmos", 3.3,  3.3,  0.5, "2.5 HV-PMOS"),
}

SPECIFICATION = "SG13G2 Process Specification"


def mos_rating(model):
    """The rating of a MOS model, or a KeyError that names it."""
    try:
        return MOS_RATINGS[model.lower()]
    except KeyError:
        raise KeyError(f"{model} is no MOS device of the kit with a rating") from None


def kind_of(model):
    return mos_rating(model).kind
