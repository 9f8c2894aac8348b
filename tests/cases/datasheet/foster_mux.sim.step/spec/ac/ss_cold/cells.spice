* ota_core
