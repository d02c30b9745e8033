from bairect.measure import MeasurementError
from bairect.record import Meta, Record, RecordError, read_meta, read_record

__all__ = ["MeasurementError", "Meta", "Record", "RecordError", "read_meta", "read_record"]
