"""Design numbers that the trim and the model read."""

from .trim import TrimDesign

# VREF that puts VOUT at 4.75 V through the opal_error_amp divider; TRIM_REF step of opal_bandgap;
# TRIM_LED ratio of the opal_led_sink RSET string
TRIM_DESIGN = TrimDesign(vref_target=1.222, vref_step=0.0073, led_ratio=1.035)
