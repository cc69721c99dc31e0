# =============================================================================
# dies.py -- both dies characterised at one corner for the model
# =============================================================================

from lenmodo import characterise, parameters, timing

PARAMETER_FILE = "parameters.json"


def transmitting(corner):
    figures = characterise.transmit_figures(corner)
    figures.update(timing.transmit_timing(corner))
    return parameters.transmit_die(figures)


def receiving(corner, length=30):
    figures = characterise.receive_figures(corner)
    figures.update(timing.receive_timing(corner, length))
    return parameters.receive_die(figures)


def characterised(corner, length=30):
    """(TransmitDie, ReceiveDie) from block runs at the corner, also written to its folder.

    The receive clock path is taken over the channel length (mm) that the run
    models. The file lets a later run put the two dies at different corners.
    """
    transmit, receive = transmitting(corner), receiving(corner, length)
    parameters.write(corner.folder / PARAMETER_FILE, transmit, receive)
    return transmit, receive
