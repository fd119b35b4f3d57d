"""Process-identifier ring: measured and predicted period, flattest supply."""
