from .compression import p1db
from .error import MeasureError
from .loss import path_loss_db, worse_loss_db
from .noise import input_noise_v2, noise_figure_db
from .settling import settling_time
from .sparams import insertion_loss_db, network, return_loss_db
from .stack import stack_shares, worst_share
from .tones import amplitude, envelope_db, tone
