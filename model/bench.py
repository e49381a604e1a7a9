# ------------------------------------------------------------------------------
# bench.py  model figures from the corner's own block simulations
# ------------------------------------------------------------------------------
"""usage: python3 -m model.bench [folder]

Runs the block simulations of measure.model_params at the corner of
$SIGNOFF_HEADER, prints every parameter, and prints the model's peak SNDR and
IM3 on those parameters.
"""

import math
import sys

from measure.model_params import model_parameters, report
from measure.records import MeasurementError, run_folder
from model.modulator import im3_dbc, peak_sndr
from model.parameters import ModelError, check


def main(arguments):
    folder = run_folder(arguments)
    try:
        parameters = model_parameters(folder)
        report(parameters, folder)
        values = check(parameters)
        sndr, at_dbfs = peak_sndr(values)
        figures = (("peak_sndr_db", sndr), ("peak_at_dbfs", at_dbfs), ("im3_dbc", im3_dbc(values)))
    except (MeasurementError, ModelError) as error:
        sys.exit("model.bench: %s" % error)
    for name, value in figures:
        if not math.isfinite(value):
            sys.exit("model.bench: %s is not finite" % name)
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main(sys.argv[1:])
